#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

import measure

ORDERS = (2, 3)


def read_taps(text, taps, frames):
    # tap N frame F VOLTS
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "tap":
            continue
        garbled = f"line {number}: garbled tap line: {line.strip()!r}"
        if len(fields) != 5 or fields[2] != "frame":
            raise ValueError(garbled)
        try:
            tap, frame, volts = int(fields[1]), int(fields[3]), float(fields[4])
        except ValueError:
            raise ValueError(garbled) from None
        if not math.isfinite(volts):
            raise ValueError(garbled)
        if not (0 <= tap < taps and 0 <= frame < frames):
            raise ValueError(f"line {number}: tap {tap} frame {frame} is outside the record")
        if (tap, frame) in values:
            raise ValueError(f"line {number}: tap {tap} frame {frame} appears twice")
        values[tap, frame] = volts
    missing = [(tap, frame) for tap in range(taps) for frame in range(frames) if (tap, frame) not in values]
    if missing:
        shown = " ".join(f"{tap}/{frame}" for tap, frame in missing[:8])
        raise ValueError(f"{len(missing)} of {taps * frames} tap lines missing (first tap/frame: {shown})")
    return np.array([[values[tap, frame] for frame in range(frames)] for tap in range(taps)])


def harmonic_bin(count, fundamental_bin, order):
    folded = (order * fundamental_bin) % count
    return min(folded, count - folded)


def harmonics_dbc(samples, fundamental_bin, orders=ORDERS):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 8:
        raise ValueError("record must be one-dimensional with at least 8 samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds a non-finite sample")
    count = x.size
    if int(fundamental_bin) != fundamental_bin or not 1 <= fundamental_bin < count // 2:
        raise ValueError(f"fundamental bin {fundamental_bin} is outside 1..{count // 2 - 1}")
    fundamental_bin = int(fundamental_bin)

    # a harmonic folded onto dc, nyquist, the fundamental or another harmonic can't be read
    bins = [harmonic_bin(count, fundamental_bin, order) for order in orders]
    for order, place in zip(orders, bins):
        if place in (0, fundamental_bin) or 2 * place == count or bins.count(place) > 1:
            raise ValueError(f"harmonic {order} folds onto bin {place} of {count}, where it can't be measured")

    power = np.abs(np.fft.rfft(x)) ** 2
    fundamental = power[fundamental_bin]
    if not fundamental > np.delete(power[1:], fundamental_bin - 1).max():
        raise ValueError(f"bin {fundamental_bin} is not the largest bin of the record")
    levels = []
    for order, place in zip(orders, bins):
        if power[place] <= 0.0:
            raise ValueError(f"harmonic {order} has no power")
        levels.append(10.0 * math.log10(power[place] / fundamental))
    amplitude = 2.0 * math.sqrt(fundamental) / count
    return amplitude, levels


def main():
    parser = argparse.ArgumentParser(description="HD2 and HD3 of each tap's own sample record")
    parser.add_argument("--bin", type=int, required=True, help="fundamental bin")
    parser.add_argument("--frames", type=int, required=True, help="samples per tap")
    args = parser.parse_args()

    records = read_taps(measure.run_text(), measure.TAP_COUNT, args.frames)
    rows = [(tap, *harmonics_dbc(record, args.bin)) for tap, record in enumerate(records)]

    print("tap  amplitude_v  hd2_dbc  hd3_dbc")
    for tap, amplitude, (hd2, hd3) in rows:
        print(f"{tap:3d}  {amplitude:11.4f}  {hd2:7.2f}  {hd3:7.2f}")
    for column, order in enumerate(ORDERS):
        tap, _, levels = max(rows, key=lambda row: row[2][column])
        print(f"worst hd{order} at tap {tap}")
        print(f"hd{order}_worst_dbc = {levels[column]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"post_taps: {error}")
