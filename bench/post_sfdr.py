#!/usr/bin/env python3
import argparse
import sys

import measure


def main():
    parser = argparse.ArgumentParser(description="SFDR of a coherent sample record in the run folder")
    parser.add_argument("--bin", type=int, required=True, help="fundamental bin")
    parser.add_argument("--count", type=int, required=True, help="samples in the record")
    parser.add_argument("--file", default="run.log", help="file in SIGNOFF_DIR (default run.log)")
    args = parser.parse_args()

    samples = measure.read_indexed(measure.run_text(args.file), "sample", args.count)
    sfdr = measure.sfdr_db(samples, args.bin)

    print(f"sfdr_db = {sfdr:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"post_sfdr: {error}")
