import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
sys.path.insert(0, str(BENCH))

import measure  # noqa: E402
import model_fit  # noqa: E402

SOURCES = [str(ROOT / "model/channel_model.sv"), str(BENCH / "model_tb.sv")]
AMPLITUDE = 0.3

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def params_with(path, **fields):
    scalars, taps = model_fit.ideal_params()
    for row in taps.values():
        row.update(fields)
    model_fit.write_params(path, scalars, taps)
    return path


def simulate(folder, top, params, **overrides):
    compiled = folder / f"{top}.vvp"
    options = [f"-P{top}.PARAMS=\"{params}\""]
    options += [f"-P{top}.{name}={value}" for name, value in overrides.items()]
    subprocess.run(["iverilog", "-g2012", "-s", top, *options, "-o", str(compiled), *SOURCES],
                   check=True, capture_output=True, text=True, timeout=60)
    return subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True,
                          timeout=120)


def samples(result, count):
    assert result.returncode == 0, result.stdout + result.stderr
    return measure.read_indexed(result.stdout, "sample", count)


def tone(count, bin_, amplitude=1.0, phase=0.3):
    return amplitude * np.cos(2 * np.pi * bin_ * np.arange(count) / count + phase)


# fitting

def test_hold_fit_recovers_coefficients():
    levels = 0.9 + np.linspace(-0.3, 0.3, 25)
    v = levels - 0.9
    held = levels + 0.004 - 0.015 * v + 0.002 * v ** 2 - 0.009 * v ** 3
    fit = model_fit.fit_hold(levels, held)
    assert fit["q0"] == pytest.approx(0.004, abs=1e-12)
    assert fit["p1"] == pytest.approx(-0.015, abs=1e-12)
    assert fit["p2"] == pytest.approx(0.002, abs=1e-11)
    assert fit["p3"] == pytest.approx(-0.009, abs=1e-10)


def test_conductance_fit_recovers_coefficients():
    levels = 0.9 + np.linspace(-0.3, 0.3, 13)
    v = levels - 0.9
    fit = model_fit.fit_conductance(levels, 5e-3 + 2e-3 * v - 9e-3 * v ** 2)
    assert fit["g0"] == pytest.approx(5e-3)
    assert fit["g1"] == pytest.approx(2e-3)
    assert fit["g2"] == pytest.approx(-9e-3)
    with pytest.raises(ValueError):
        model_fit.fit_conductance(levels, -(5e-3 + 2e-3 * v))


def test_conductance_of_a_settling_and_an_open_switch():
    current, cap, resistance = 10e-6, 240e-15, 4e3
    tau = resistance * cap
    t = 2.8e-9
    settling = current * resistance * (1 - math.exp(-t / tau))
    rate = current / cap * math.exp(-t / tau)
    assert model_fit.switch_conductance(current, cap, settling, rate) \
        == pytest.approx(1 / resistance)
    assert model_fit.switch_conductance(current, cap, current * t / cap, current / cap) \
        == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        model_fit.switch_conductance(current, cap, -1e-3, 0.0)


def test_delay_fit_recovers_delay_and_sign():
    u = 0.9 + np.linspace(-0.3, 0.3, 20)
    v = u - 0.9
    slopes = np.where(np.arange(20) % 2, 4e6, -4e6)
    hold = {"q0": 0.0, "p1": -0.01, "p2": 0.0, "p3": 0.0}
    lag = np.full(20, 300e-12)
    delay = 600e-12 + 50e-12 * v ** 2
    held = u + slopes * (delay - lag) + hold["p1"] * (v + slopes * (delay - lag))
    fit = model_fit.fit_delay(u, slopes, held, hold, lag)
    assert fit["t0"] == pytest.approx(600e-12, rel=1e-3)
    assert fit["t2"] == pytest.approx(50e-12, rel=0.05)
    flipped = model_fit.fit_delay(u, -slopes, held, hold, lag)
    assert flipped["t0"] < 0.0


def test_fit_rejects_garbled_data():
    with pytest.raises(ValueError):
        model_fit.fit_hold([0.8, 0.9, 1.0], [0.8, 0.9, 1.0])
    with pytest.raises(ValueError):
        model_fit.fit_hold(np.linspace(0.6, 1.2, 9), [float("nan")] * 9)


# spectrum

def test_imd3_takes_weaker_tone_and_larger_product():
    count = 400
    record = (tone(count, 36, 1.0) + tone(count, 44, 0.5)
              + tone(count, 28, 1e-3) + tone(count, 52, 2e-3))
    expected = 20 * math.log10(0.5 / 2e-3)
    assert model_fit.imd3_dbc(record, 36, 44) == pytest.approx(expected, abs=1e-6)
    assert model_fit.imd3_dbc(record, 44, 36) == pytest.approx(expected, abs=1e-6)
    swapped = (tone(count, 36, 0.5) + tone(count, 44, 1.0)
               + tone(count, 28, 2e-3) + tone(count, 52, 1e-3))
    assert model_fit.imd3_dbc(swapped, 36, 44) == pytest.approx(expected, abs=1e-6)


def test_imd3_ignores_other_spurs_and_folds_products():
    count = 100
    record = tone(count, 9) + tone(count, 11) + tone(count, 18, 0.1) + tone(count, 7, 1e-4)
    assert model_fit.imd3_dbc(record, 9, 11) == pytest.approx(80.0, abs=1e-6)
    # 2*40 - 30 = 50 is the fold bin itself; 2*30 - 40 = 20
    folded = tone(count, 30) + tone(count, 40) + tone(count, 20, 1e-3)
    assert model_fit.imd3_dbc(folded, 30, 40) == pytest.approx(60.0, abs=1e-6)


def test_imd3_rejects_bad_input():
    record = tone(400, 36) + tone(400, 44)
    with pytest.raises(ValueError):
        model_fit.imd3_dbc(record, 36, 36)
    with pytest.raises(ValueError):
        model_fit.imd3_dbc(record, 0, 44)
    with pytest.raises(ValueError):
        model_fit.imd3_dbc(np.r_[record[:-1], np.nan], 36, 44)
    with pytest.raises(ValueError):
        model_fit.imd3_dbc(tone(400, 28) + tone(400, 36, 1e-3) + tone(400, 44, 1e-3), 36, 44)


# parameter file

def test_ideal_params_round_trip(tmp_path):
    path = tmp_path / "ideal.txt"
    model_fit.write_params(path, *model_fit.ideal_params())
    scalars, taps = model_fit.read_params(path)
    assert scalars["cadc"] == pytest.approx(1998.4e-15)
    assert taps[7, "n"]["c"] == pytest.approx(243.2e-15)
    assert len(taps) == 30


@pytest.mark.parametrize("damage", ["drop_tap", "short_tap", "bad_number", "repeat"])
def test_garbled_params_fail_in_python(tmp_path, damage):
    path = tmp_path / "params.txt"
    model_fit.write_params(path, *model_fit.ideal_params())
    lines = path.read_text().splitlines()
    target = next(i for i, line in enumerate(lines) if line.startswith("tap 3 n"))
    if damage == "drop_tap":
        del lines[target]
    elif damage == "short_tap":
        lines[target] = " ".join(lines[target].split()[:-1])
    elif damage == "bad_number":
        lines[target] = lines[target].replace("1 0 0", "1 zero 0", 1)
    else:
        lines.append(lines[target])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        model_fit.read_params(path)


# model

@needs_icarus
def test_model_stops_on_missing_or_garbled_params(tmp_path):
    missing = simulate(tmp_path, "model_single_tb", tmp_path / "none.txt", COUNT=8)
    assert missing.returncode != 0
    assert "cannot open" in missing.stdout + missing.stderr
    assert "sample" not in missing.stdout

    path = tmp_path / "garbled.txt"
    model_fit.write_params(path, *model_fit.ideal_params())
    path.write_text(path.read_text().replace("tap 5 p ", "tap 5 q ", 1))
    garbled = simulate(tmp_path, "model_single_tb", path, COUNT=8)
    assert garbled.returncode != 0
    assert "sample" not in garbled.stdout


@needs_icarus
def test_model_cubic_hold_gives_known_hd3(tmp_path):
    p3 = 0.05
    params = params_with(tmp_path / "cubic.txt", p3=p3)
    record = samples(simulate(tmp_path, "model_single_tb", params), 128)
    # held difference 2(v + p3 v^3) for v = A sin, so HD3 is p3 A^2 / 4 over 1 + 3 p3 A^2 / 4
    expected = 20 * math.log10(p3 * AMPLITUDE ** 2 / 4 / (1 + 0.75 * p3 * AMPLITUDE ** 2))
    assert model_fit.harmonic_dbc(record, 3, 3) == pytest.approx(expected, abs=0.5)


@needs_icarus
def test_model_even_term_cancels_and_gain_is_positive(tmp_path):
    params = params_with(tmp_path / "square.txt", p2=0.05)
    record = samples(simulate(tmp_path, "model_single_tb", params), 128)
    assert model_fit.harmonic_dbc(record, 3, 2) < -150
    times = 222.5e-9 - 9.95e-9 + np.arange(128) * 25e-9
    reference = np.sin(2 * np.pi * 0.9375e6 * times)
    gain = np.dot(record, reference) / np.dot(reference, reference)
    assert gain == pytest.approx(2 * AMPLITUDE, rel=1e-3)


@needs_icarus
def test_model_sampling_delay_moves_the_phase(tmp_path):
    params = params_with(tmp_path / "late.txt", t0=2e-9)
    record = samples(simulate(tmp_path, "model_single_tb", params), 128)
    times = 222.5e-9 - 9.95e-9 + np.arange(128) * 25e-9
    omega = 2 * np.pi * 0.9375e6
    basis = np.c_[np.sin(omega * times), np.cos(omega * times)]
    (in_phase, quadrature), *_ = np.linalg.lstsq(basis, record, rcond=None)
    assert math.atan2(quadrature, in_phase) / omega == pytest.approx(2e-9, rel=0.01)


@needs_icarus
def test_model_two_tone_imd3_of_a_cubic(tmp_path):
    p3 = 0.05
    amplitude = 0.15
    params = params_with(tmp_path / "cubic.txt", p3=p3)
    record = samples(simulate(tmp_path, "model_twotone_tb", params, COUNT=100), 100)

    # every tap sees the products of v^3 at its own instant, so the FIR weighs each line
    caps = np.array(measure.TAP_CAPS_FF)
    times = np.arange(15) * 25e-9

    def gain(frequency):
        return abs(measure.fir_response(caps, times, frequency)[0])

    tones = 2 * amplitude * min(gain(0.9e6), gain(1.1e6))
    products = 2 * p3 * 0.75 * amplitude ** 3 * max(gain(0.7e6), gain(1.3e6))
    expected = 20 * math.log10(tones / products)
    assert model_fit.imd3_dbc(record, 9, 11) == pytest.approx(expected, abs=0.5)


@needs_icarus
def test_model_switch_open_over_part_of_the_range(tmp_path):
    # open above 0.1 V over the common mode, as a switch whose gate stays at vdd
    params = params_with(tmp_path / "open.txt", g1=-10.0)
    record = samples(simulate(tmp_path, "model_single_tb", params), 128)
    assert model_fit.harmonic_dbc(record, 3, 3) > -40
    tracking = samples(simulate(tmp_path, "model_single_tb", params_with(tmp_path / "on.txt")), 128)
    assert model_fit.harmonic_dbc(tracking, 3, 3) < -120
