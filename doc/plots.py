#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402

STEP_V = 0.6
CORE_BIN = 3
CHANNEL_BIN = 3
CORE_LIMIT_DB = 62
CORNERS = ("tt", "ss_cold", "ff_hot")


def log_of(folder):
    path = folder / "run.log"
    if not path.is_file():
        raise ValueError(f"{path} not found")
    return path.read_text(errors="replace")


def figure(note):
    fig, axes = plt.subplots(figsize=(5.2, 3.2), dpi=110)
    fig.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=6, color="0.4")
    return fig, axes


def save(fig, path):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    print(f"plots: wrote {path}")


# frequency response against the ideal coefficient set
def response(run, out, label):
    text = log_of(run / "response" / "tt")
    frames = measure.read_indexed(text, "frame", measure.FRAME_COUNT)
    times = measure.read_instants(text)[2]
    weights = measure.weights_from_frames(frames, STEP_V)

    freqs = np.linspace(1e4, 20e6, 2000)
    measured = np.abs(measure.fir_response(weights, times, freqs))
    measured /= abs(measure.fir_response(weights, times, 0.0)[0])
    ideal = np.abs(measure.fir_response(measure.TAP_CAPS_FF, measure.ideal_times_s(), freqs))
    ideal /= abs(measure.fir_response(measure.TAP_CAPS_FF, measure.ideal_times_s(), 0.0)[0])

    fig, axes = figure(f"response bench at tt, {label}")
    axes.plot(freqs / 1e6, 20 * np.log10(ideal), color="0.6", lw=2, label="ideal coefficients")
    axes.plot(freqs / 1e6, 20 * np.log10(measured), color="C0", lw=1, label="transistors")
    axes.axvspan(9, 11, color="C3", alpha=0.1, label="9 to 11 MHz")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain relative to DC (dB)")
    axes.set_ylim(-80, 3)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(fig, out / "response.png")


# decimated output spectrum of the channel bench
def spectrum(run, out, label):
    samples = measure.read_indexed(log_of(run / "channel" / "tt"), "sample", 16)
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:len(samples) // 2] *= 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[CHANNEL_BIN])
    freqs = np.arange(level.size) * 2.5e6 / len(samples)

    fig, axes = figure(f"channel bench at tt, 16 output samples, {label}")
    axes.vlines(freqs / 1e3, -140, level, color="C0")
    axes.plot(freqs / 1e3, level, "o", color="C0", ms=3)
    axes.set_xlabel("frequency at 2.5 MS/s (kHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-140, 5)
    axes.grid(alpha=0.3)
    save(fig, out / "spectrum.png")


# core sfdr for every corner and mismatch sample
def core_sfdr(run, out, label):
    names, values = [], []
    for corner in CORNERS:
        folders = sorted((run / "core").glob(f"{corner}_sample_*"))
        if not folders:
            raise ValueError(f"no mismatch runs of the core bench at {corner} under {run}")
        for folder in folders:
            held = measure.read_indexed(log_of(folder), "sample", 128)
            names.append(f"{corner}\n{folder.name.rsplit('_', 1)[-1]}")
            values.append(measure.sfdr_db(held, CORE_BIN))

    fig, axes = figure(f"core bench, {label}")
    axes.bar(range(len(values)), values, color="C0")
    axes.axhline(CORE_LIMIT_DB, color="C3", lw=1, label="limit")
    axes.set_xticks(range(len(values)), names, fontsize=6)
    axes.set_ylabel("SFDR (dB)")
    axes.set_ylim(40, 95)
    axes.grid(axis="y", alpha=0.3)
    axes.legend(fontsize=7)
    save(fig, out / "core_sfdr.png")


# model sfdr against input amplitude, from the model sweep's table
def amplitude(table, out, label):
    rows = []
    for line in table.read_text().splitlines():
        match = re.match(r"^\s*([0-9.]+)\s+([-0-9.]+)\s*$", line)
        if match:
            rows.append((float(match.group(1)), float(match.group(2))))
    if len(rows) < 3:
        raise ValueError(f"{table}: fewer than three amplitude rows")
    amplitude_v, sfdr = np.array(rows).T

    fig, axes = figure(f"real-number model, {label}")
    axes.plot(amplitude_v, sfdr, "o-", color="C0", ms=3)
    axes.set_xlabel("input amplitude (Vppd)")
    axes.set_ylabel("channel SFDR (dB)")
    axes.grid(alpha=0.3)
    save(fig, out / "sfdr_amplitude.png")


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from a recorded signoff run")
    parser.add_argument("--run", default="build/signoff/channel/spec", help="spec folder of the run")
    parser.add_argument("--label", required=True, help="run name printed on every plot")
    parser.add_argument("--sweep", help="amplitude table of the model sweep")
    parser.add_argument("--sweep-label", help="run that fitted the swept model (default --label)")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    run, out = Path(args.run), Path(args.out)
    response(run, out, args.label)
    spectrum(run, out, args.label)
    core_sfdr(run, out, args.label)
    if args.sweep:
        amplitude(Path(args.sweep), out, args.sweep_label or args.label)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"plots: {error}")
