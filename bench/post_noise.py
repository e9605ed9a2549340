#!/usr/bin/env python3
import argparse
import sys

import measure


def main():
    parser = argparse.ArgumentParser(description="sampled output noise from the noise bench states")
    parser.add_argument("--temp", type=float, help="temperature (C), default SIGNOFF_TEMP")
    args = parser.parse_args()

    temp = args.temp if args.temp is not None else measure.env_number("SIGNOFF_TEMP")
    text = measure.run_text()
    states = measure.read_noise(text)
    gates = measure.read_gates(text)

    low = measure.weak_gates(gates)
    for name, vgs, boost in gates:
        print(f"gate {name} vgs {vgs:.4f} V boost {boost:.4f} V")
    if low:
        raise ValueError("switch off in its noise state: " + ", ".join(low))

    for name, ratio in measure.ktc_ratios(states, temp):
        print(f"state {name} noise against kT/C {ratio:.3f}")
    total = measure.output_noise_vrms(states)
    print(f"vn_uvrms = {total * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"post_noise: {error}")
