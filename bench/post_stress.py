#!/usr/bin/env python3
import argparse
import sys

import measure


def supply_volts(args):
    if args.vdd is not None:
        return args.vdd
    return measure.env_number("SIGNOFF_VDD")


def read_totals(text):
    totals = []
    unprobed = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "stress_total":
            if len(fields) != 2 or not fields[1].isdigit():
                raise ValueError(f"line {number}: garbled stress_total line: {line.strip()!r}")
            totals.append(int(fields[1]))
        elif fields[0] == "unprobed":
            if len(fields) != 3:
                raise ValueError(f"line {number}: garbled unprobed line: {line.strip()!r}")
            unprobed.append((fields[1], fields[2]))
    if len(totals) != 1:
        raise ValueError(f"expected one stress_total line, found {len(totals)}")
    return totals[0], unprobed


def main():
    parser = argparse.ArgumentParser(description="largest terminal-pair voltage of every transistor")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--vdd-from-env", action="store_true", help="read the supply from SIGNOFF_VDD")
    source.add_argument("--vdd", type=float, help="supply (V)")
    parser.add_argument("--allow-unprobed", action="store_true",
                        help="accept standard cells that the probes left out")
    args = parser.parse_args()

    vdd = supply_volts(args)
    text = measure.run_text()
    records = measure.read_stress(text)
    total, unprobed = read_totals(text)

    devices = len({record.device for record in records})
    if devices != total:
        raise ValueError(f"run.log holds {devices} stress lines, the probes announced {total}")
    if unprobed and not args.allow_unprobed:
        raise ValueError(f"{len(unprobed)} standard cells were not probed (first: {unprobed[0][0]})")
    summary = measure.worst_stress(records, vdd)

    for path, cell in unprobed:
        print(f"unprobed cell {path} {cell}")
    print(f"vmax_v = {summary.overall.volts:.4f}")
    if summary.boosted:
        print(f"vmax_boosted_v = {summary.boosted.volts:.4f}")
    else:
        print("post_stress: no device went above vdd + 50 mV", file=sys.stderr)
    if summary.rail:
        print(f"vmax_rail_v = {summary.rail.volts:.4f}")
    else:
        print("post_stress: every device is boosted", file=sys.stderr)
    print(f"worst device {summary.overall.device} pair {summary.overall.pair} "
          f"{summary.overall.volts:.4f} V")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"post_stress: {error}")
