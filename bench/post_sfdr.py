#!/usr/bin/env python3
import argparse
import sys

import measure


def open_gate_v(text):
    return measure.printed_figure(text, "open_gate_v")


def main():
    parser = argparse.ArgumentParser(description="SFDR of a coherent sample record in the run folder")
    parser.add_argument("--bin", type=int, required=True, help="fundamental bin")
    parser.add_argument("--count", type=int, required=True, help="samples in the record")
    parser.add_argument("--file", default="run.log", help="file in SIGNOFF_DIR (default run.log)")
    parser.add_argument("--open-limit", type=float,
                        help="fail if a top gate stood more than this (V) above its tap node "
                             "when the bottom plates were grounded")
    args = parser.parse_args()

    text = measure.run_text(args.file)
    samples = measure.read_indexed(text, "sample", args.count)
    sfdr = measure.sfdr_db(samples, args.bin)

    # a sample read while the top switch conducts is not the shared charge
    if args.open_limit is not None:
        gate = open_gate_v(text)
        if gate > args.open_limit:
            raise ValueError(f"top gate {gate:.3f} V above its tap node when the plates were "
                             f"grounded, limit {args.open_limit} V")

    print(f"sfdr_db = {sfdr:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"post_sfdr: {error}")
