#!/usr/bin/env python3
import argparse
import sys

import measure


def main():
    parser = argparse.ArgumentParser(description="FIR attenuation and bandwidth from the response bench")
    parser.add_argument("--step", type=float, required=True, help="differential input step (V)")
    args = parser.parse_args()

    text = measure.run_text()
    frames = measure.read_indexed(text, "frame", measure.FRAME_COUNT)
    times = measure.read_indexed(text, "tap", measure.TAP_COUNT)
    weights = measure.weights_from_frames(frames, args.step)

    total = weights.sum()
    if total == 0.0:
        raise ValueError("tap weights sum to zero")
    atten = measure.attenuation_db(weights, times)
    bandwidth = measure.bandwidth_hz(weights, times)
    error = measure.bw_error_pct(weights, times)

    for index, weight in enumerate(weights / total):
        print(f"weight {index} {weight:.6f}")
    print(f"bandwidth {bandwidth / 1e6:.5f} MHz")
    print(f"atten_db = {atten:.3f}")
    print(f"bw_error_pct = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"post_response: {error}")
