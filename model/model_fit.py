#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import measure  # noqa: E402

VCM_V = 0.9
TAP_COUNT = measure.TAP_COUNT
SIDES = ("p", "n")
SCALARS = ("vcm", "rsource", "cadc", "cout")
TAP_FIELDS = ("c", "g0", "g1", "g2", "g3", "p1", "p2", "p3", "q0", "t0", "t1", "t2")
IDEAL_GON_S = 1.0
CFIR_F = sum(measure.TAP_CAPS_FF) * 1e-15

FILE_NOTE = """\
# channel_model parameters, SI units, v = Vside - vcm
# tap I SIDE c g0 g1 g2 g3 p1 p2 p3 q0 t0 t1 t2
#   switch conductance G = g0 + g1*v + g2*v^2 + g3*v^3, open where G <= 0
#   held = V + p1*v + p2*v^2 + p3*v^3 + q0
#   sampling delay after the phase falls = t0 + t1*v + t2*v^2
"""


# parameter file

def write_params(path, scalars, taps):
    lines = [FILE_NOTE.rstrip("\n")]
    for name in SCALARS:
        value = float(scalars[name])
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        lines.append(f"{name} {value:.9g}")
    for index in range(TAP_COUNT):
        for side in SIDES:
            row = taps[index, side]
            values = [float(row[field]) for field in TAP_FIELDS]
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"tap {index} {side} holds a non-finite value")
            lines.append(f"tap {index} {side} " + " ".join(f"{value:.9g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    scalars = {}
    taps = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        garbled = f"{path} line {number}: garbled entry: {line.strip()!r}"
        try:
            if fields[0] == "tap":
                if len(fields) != 3 + len(TAP_FIELDS) or fields[2] not in SIDES:
                    raise ValueError(garbled)
                index = int(fields[1])
                values = [float(field) for field in fields[3:]]
                if not 0 <= index < TAP_COUNT or (index, fields[2]) in taps:
                    raise ValueError(garbled)
                taps[index, fields[2]] = dict(zip(TAP_FIELDS, values))
            elif fields[0] in SCALARS and len(fields) == 2 and fields[0] not in scalars:
                scalars[fields[0]] = float(fields[1])
            else:
                raise ValueError(garbled)
        except ValueError:
            raise ValueError(garbled) from None
    missing = [name for name in SCALARS if name not in scalars]
    missing += [f"tap {index} {side}" for index in range(TAP_COUNT) for side in SIDES
                if (index, side) not in taps]
    if missing:
        raise ValueError(f"{path}: missing " + ", ".join(missing))
    return scalars, taps


def ideal_params():
    scalars = {"vcm": VCM_V, "rsource": 0.0, "cadc": CFIR_F, "cout": 0.0}
    taps = {}
    for index, cap_ff in enumerate(measure.TAP_CAPS_FF):
        for side in SIDES:
            row = dict.fromkeys(TAP_FIELDS, 0.0)
            row["c"] = cap_ff * 1e-15
            row["g0"] = IDEAL_GON_S
            taps[index, side] = row
    return scalars, taps


# fitting

def polyfit(x, y, order):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("fit needs two equal-length vectors")
    if x.size < order + 2:
        raise ValueError(f"a fit of order {order} needs at least {order + 2} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("fit data hold a non-finite value")
    coefficients = np.polynomial.polynomial.polyfit(x, y, order)
    return [float(value) for value in coefficients]


def fit_hold(levels, held, vcm=VCM_V):
    v = np.asarray(levels, dtype=float) - vcm
    q0, p1, p2, p3 = polyfit(v, np.asarray(held, dtype=float) - np.asarray(levels, dtype=float), 3)
    return {"q0": q0, "p1": p1, "p2": p2, "p3": p3}


def switch_conductance(current, cap, drop, rate):
    # charge balance of the tap node while the probe draws its current: a settled switch
    # gives current/drop, one that does not conduct lets the drop rise at current/cap
    drop = np.asarray(drop, dtype=float)
    if np.any(drop <= 0.0):
        raise ValueError("the probe current did not lower the tap below its input")
    return (current - cap * np.asarray(rate, dtype=float)) / drop


def fit_conductance(levels, conductance, vcm=VCM_V):
    conductance = np.asarray(conductance, dtype=float)
    if not np.any(conductance > 0.0):
        raise ValueError("the switch conducts at no level")
    g0, g1, g2, g3 = polyfit(np.asarray(levels, dtype=float) - vcm, conductance, 3)
    return {"g0": g0, "g1": g1, "g2": g2, "g3": g3}


def conductance_at(row, levels, vcm=VCM_V):
    v = np.asarray(levels, dtype=float) - vcm
    return row["g0"] + v * (row["g1"] + v * (row["g2"] + v * row["g3"]))


def fit_delay(levels, slopes, held, hold, lag, vcm=VCM_V):
    # held = hold(u + slope*(delay - lag)) to first order, so the residual over the
    # local gain and slope is the delay less the tracking lag that the model adds itself
    u = np.asarray(levels, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    v = u - vcm
    gain = 1.0 + hold["p1"] + 2.0 * hold["p2"] * v + 3.0 * hold["p3"] * v ** 2
    static = u + hold["q0"] + v * (hold["p1"] + v * (hold["p2"] + v * hold["p3"]))
    if np.any(np.abs(slopes) < 1e3):
        raise ValueError("a delay sample has no input slope")
    offset = (np.asarray(held, dtype=float) - static) / (slopes * gain)
    t0, t1, t2 = polyfit(v, offset + np.asarray(lag, dtype=float), 2)
    return {"t0": t0, "t1": t1, "t2": t2}


# spectrum

def power_spectrum(samples):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 16:
        raise ValueError("record must be one-dimensional with at least 16 samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds a non-finite sample")
    spectrum = np.abs(np.fft.rfft(x - x.mean())) ** 2
    return spectrum


def folded(bin_, count):
    bin_ %= count
    return count - bin_ if bin_ > count // 2 else bin_


def imd3_dbc(samples, bin1, bin2):
    # the weaker tone against the larger of the products at 2f1 - f2 and 2f2 - f1
    spectrum = power_spectrum(samples)
    count = len(samples)
    if bin1 == bin2 or not (0 < bin1 < count // 2 and 0 < bin2 < count // 2):
        raise ValueError(f"tone bins {bin1} and {bin2} must differ and lie in 1..{count // 2 - 1}")
    products = {folded(2 * bin1 - bin2, count), folded(2 * bin2 - bin1, count)}
    if products & {0, bin1, bin2}:
        raise ValueError("a third-order product falls on a tone or on DC")
    tone = min(spectrum[bin1], spectrum[bin2])
    product = max(spectrum[bin_] for bin_ in products)
    if not tone > product:
        raise ValueError("a third-order product is not below the tones")
    if product <= 0.0:
        raise ValueError("record has no third-order product above zero")
    return 10.0 * math.log10(tone / product)


def harmonic_dbc(samples, fundamental_bin, order):
    spectrum = power_spectrum(samples)
    count = len(samples)
    harmonic = folded(order * fundamental_bin, count)
    if harmonic in (0, fundamental_bin):
        raise ValueError(f"harmonic {order} folds onto DC or the fundamental")
    return 10.0 * math.log10(spectrum[harmonic] / spectrum[fundamental_bin])


def main():
    parser = argparse.ArgumentParser(
        description="Parameter files of model/channel_model.sv.",
        epilog="'ideal OUTPUT' writes the ideal set: tap capacitors of the tap table, "
               "CADC = CFIR, no output parasitic, no source resistance, a 1 S switch, "
               "identity hold and zero sampling delay. 'check FILE' reads a file and "
               "fails on any missing or garbled entry.")
    commands = parser.add_subparsers(dest="command", required=True)
    ideal = commands.add_parser("ideal", help="write the ideal parameter set")
    ideal.add_argument("output")
    check = commands.add_parser("check", help="read a parameter file")
    check.add_argument("file")
    args = parser.parse_args()

    if args.command == "ideal":
        write_params(args.output, *ideal_params())
    else:
        scalars, _ = read_params(args.file)
        print(f"{args.file}: {2 * TAP_COUNT} taps, cadc {scalars['cadc']:.4g} F")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"model_fit: {error}")
