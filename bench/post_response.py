#!/usr/bin/env python3
import argparse
import sys

import measure


def main():
    parser = argparse.ArgumentParser(description="FIR attenuation, bandwidth and sampling instants from the response bench")
    parser.add_argument("--step", type=float, required=True, help="differential input step (V)")
    args = parser.parse_args()

    text = measure.run_text()
    frames = measure.read_indexed(text, "frame", measure.FRAME_COUNT)
    gates = measure.read_step_gates(text)

    # a switch that still conducts at a step edge takes part of the next tap's step
    raised = measure.raised_gates(gates)
    if raised:
        listed = ", ".join(f"tap {tap} {side} {volts:.3f} V" for volts, tap, side in raised)
        raise ValueError(f"top gates above their input plus {measure.GATE_LIMIT_V} V at a step edge: {listed}")
    highest = max((volts, tap, side) for (tap, side), volts in gates.items())

    weights = measure.weights_from_frames(frames, args.step)
    total = weights.sum()
    if total == 0.0:
        raise ValueError("tap weights sum to zero")

    bottom, top, instants = measure.read_instants(text)
    fractions = measure.tap_late_fractions()
    spread = measure.instant_spread(instants)
    delay, slowest = measure.longest_open_delay(bottom, top)

    atten = measure.attenuation_db(weights, instants)
    bandwidth = measure.bandwidth_hz(weights, instants)
    error = measure.bw_error_pct(weights, instants)

    for index, weight in enumerate(weights / total):
        print(f"weight {index} {weight:.6f}")

    offsets = instants - measure.ideal_times_s()
    offsets -= offsets.mean()
    print("tap  bottom_ns  top_ns  open_ns  beta   instant_ns  offset_ps")
    for index in range(measure.TAP_COUNT):
        print(f"{index:3d} {bottom[index] * 1e9:10.3f} {top[index] * 1e9:7.3f} "
              f"{(top[index] - bottom[index]) * 1e9:8.3f} {fractions[index]:6.3f} "
              f"{instants[index] * 1e9:11.3f} {offsets[index] * 1e12:10.1f}")
    print(f"highest top gate at a step edge: tap {highest[1]} {highest[2]}, "
          f"{highest[0]:.3f} V over its input")
    print(f"widest instant offset: tap {spread.tap}; longest open delay: tap {slowest}")
    print(f"bandwidth {bandwidth / 1e6:.5f} MHz")
    print(f"atten_db = {atten:.3f}")
    print(f"bw_error_pct = {error:.3f}")
    print(f"instant_rms_ps = {spread.rms_s * 1e12:.2f}")
    print(f"instant_max_ps = {spread.max_s * 1e12:.2f}")
    print(f"open_delay_max_ns = {delay * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"post_response: {error}")
