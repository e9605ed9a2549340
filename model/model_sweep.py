#!/usr/bin/env python3
import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
ROOT = MODEL.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(MODEL))

import measure  # noqa: E402
import model_fit  # noqa: E402

SOURCES = [str(ROOT / "model/channel_model.sv"), str(MODEL / "model_tb.sv")]
TOP = "model_twotone_tb"
OUTPUT_RATE = 10e6


def run_channel(folder, params, amplitude, frequency, count, second=0.0):
    compiled = folder / f"{TOP}.vvp"
    overrides = {"PARAMS": f"\"{params}\"", "AMPLITUDE1": amplitude, "AMPLITUDE2": second,
                 "FREQUENCY1": frequency, "FREQUENCY2": 1.1e6, "COUNT": count}
    options = [f"-P{TOP}.{name}={value}" for name, value in overrides.items()]
    subprocess.run(["iverilog", "-g2012", "-s", TOP, *options, "-o", str(compiled), *SOURCES],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"model run failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return measure.read_indexed(result.stdout, "sample", count)


def coherent(frequency, count):
    bin_ = round(frequency * count / OUTPUT_RATE)
    if bin_ < 1 or abs(bin_ * OUTPUT_RATE / count - frequency) > 1e-6 * frequency:
        raise ValueError(f"{frequency} Hz is not coherent with {count} samples at 10 MS/s")
    return bin_


def main():
    parser = argparse.ArgumentParser(
        description="Long model records of the four interleaved channels at 10 MS/s: SFDR "
                    "against input amplitude, or one long spectrum.")
    parser.add_argument("params", help="parameter file written by the model bench")
    parser.add_argument("--frequency", type=float, default=0.9e6, help="tone (Hz)")
    parser.add_argument("--count", type=int, default=1000, help="output samples")
    parser.add_argument("--amplitudes", default="0.1,0.2,0.4,0.6,0.8,1.0,1.2,1.5",
                        help="differential peak-to-peak amplitudes (V), with commas")
    parser.add_argument("--spectrum", help="write the spectrum of the last amplitude here (csv)")
    args = parser.parse_args()

    if not Path(args.params).is_file():
        raise ValueError(f"{args.params} not found")
    model_fit.read_params(args.params)
    bin_ = coherent(args.frequency, args.count)

    print("amplitude_vppd sfdr_db")
    with tempfile.TemporaryDirectory() as folder:
        for text in args.amplitudes.split(","):
            amplitude = float(text)
            record = run_channel(Path(folder), Path(args.params).resolve(), amplitude / 4,
                                 args.frequency, args.count)
            print(f"{amplitude:.3f} {sfdr_db(record, bin_):.2f}", flush=True)

    if args.spectrum:
        power = model_fit.power_spectrum(record)
        frequencies = np.arange(power.size) * OUTPUT_RATE / args.count
        level = 10 * np.log10(np.maximum(power, 1e-300) / power[bin_])
        np.savetxt(args.spectrum, np.c_[frequencies, level], delimiter=",",
                   header="frequency_hz,dbc", comments="", fmt="%.6g")


def sfdr_db(record, bin_):
    power = model_fit.power_spectrum(record)
    spurs = np.delete(power[1:], bin_ - 1)
    return 10 * np.log10(power[bin_] / spurs.max())


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"model_sweep: {error}")
