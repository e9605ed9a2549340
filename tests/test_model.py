import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
MODEL = ROOT / "model"
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(MODEL))

import measure  # noqa: E402
import model_fit  # noqa: E402
import post_taps  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", MODEL / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SOURCES = [str(ROOT / "model/channel_model.sv"), str(MODEL / "model_tb.sv")]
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
@pytest.mark.parametrize("delays", [(-1e-6, -2e-6), (3e-5, 6e-5)], ids=["before_rise", "after_slot"])
def test_model_opening_outside_the_slot_is_bounded(tmp_path, delays):
    # both delays of a pair reach past a bound (the phase's rise, or one 25 ns slot after its
    # fall); the tap is then held at that bound in both, unlike the ideal tap, and stays finite
    first, second = (samples(simulate(tmp_path, "model_single_tb",
                                      params_with(tmp_path / f"t0_{index}.txt", t0=delay)), 128)
                     for index, delay in enumerate(delays))
    assert np.all(np.isfinite(first))
    np.testing.assert_allclose(first, second, atol=1e-9)
    ideal = samples(simulate(tmp_path, "model_single_tb", params_with(tmp_path / "ideal.txt")), 128)
    assert np.max(np.abs(first - ideal)) > 0.01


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


# reading a tap as the channel does

PERIOD = bench.PERIOD
SHARE_RISE = 16.5e-9


def share_train(time, rise=SHARE_RISE, fall=24.4e-9, edge=0.1e-9, high=1.8):
    phase = np.asarray(time) % PERIOD
    up = np.clip((phase - rise) / edge, 0.0, 1.0)
    down = np.clip((phase - fall) / edge, 0.0, 1.0)
    return high * (up - down)


def grid(stop=bench.STOP_PERIODS * PERIOD, step=50e-12):
    return np.arange(0.0, stop + step / 2, step)


def test_grounding_instant_known_answer():
    time = grid()
    reads = [(6, bench.CHARGE_BEFORE), (9, bench.HELD_AT), (30, bench.HELD_AT)]
    instants = bench.grounding_instants(time, share_train(time), 0.9, reads)
    expected = [period * PERIOD + SHARE_RISE + 0.05e-9 for period, _ in reads]
    np.testing.assert_allclose(instants, expected, atol=1e-13)


@pytest.mark.parametrize("share, reason", [
    (dict(rise=23e-9, fall=24.4e-9), "does not rise"),
    (dict(rise=16.5e-9, fall=20e-9), "falls before the read"),
    (dict(high=0.0), "does not rise"),
])
def test_grounding_instant_rejects(share, reason):
    time = grid()
    with pytest.raises(bench.BenchError, match=reason):
        bench.grounding_instants(time, share_train(time, **share), 0.9, [(9, bench.HELD_AT)])


def test_grounding_after_the_charge_read_fails():
    time = grid()
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.grounding_instants(time, share_train(time, rise=18.5e-9), 0.9,
                                 [(bench.CAP_PERIOD, bench.CHARGE_BEFORE)])


def falling_gate(time, level_at_instant, slope=-0.4e9):
    # a gate still falling where the plates are grounded, so a read at another instant differs
    phase = np.asarray(time) % PERIOD
    return level_at_instant + slope * (phase - SHARE_RISE - 0.05e-9)


def test_open_gate_read_at_the_grounding_instant():
    time = grid()
    top = np.full_like(time, 0.9)
    reads = [(9, bench.HELD_AT), (10, bench.HELD_AT)]
    drive, _ = bench.open_gate_v(time, share_train(time), falling_gate(time, 1.15), top, 0.9, reads)
    assert drive == pytest.approx(0.25, abs=1e-6)

    # swapped: a tap node above the gate gives a negative drive
    drive, _ = bench.open_gate_v(time, share_train(time), top, falling_gate(time, 1.15), 0.9, reads)
    assert drive == pytest.approx(-0.25, abs=1e-6)


@pytest.mark.parametrize("order", [(0.45, 0.1, -0.2), (-0.2, 0.1, 0.45)])
def test_open_gate_takes_the_worst_period(order):
    time = grid()
    reads = [(9, bench.HELD_AT), (20, bench.HELD_AT), (40, bench.HELD_AT)]
    gate = np.full_like(time, -0.9)
    for (period, _), value in zip(reads, order):
        inside = (time >= period * PERIOD) & (time < (period + 1) * PERIOD)
        gate[inside] = 0.8 + value
    top = np.full_like(time, 0.8)
    drive, period = bench.open_gate_v(time, share_train(time), gate, top, 0.9, reads)
    assert drive == pytest.approx(0.45, abs=1e-9)
    assert period == reads[order.index(0.45)][0]


def write_waves(path, gates=None, drop=None, stop=None):
    time = grid(stop or bench.STOP_PERIODS * PERIOD, 0.25e-9)
    columns = {"vdd": np.full_like(time, 1.8)}
    for size in range(bench.SIZES):
        columns[f"s{size}"] = share_train(time)
        for side in model_fit.SIDES:
            columns[f"t{size}{side}"] = np.full_like(time, 0.9)
            columns[bench.gate_node(size, side)] = np.zeros_like(time)
    for node, values in (gates or {}).items():
        columns[node] = values(time)
    columns.pop(drop, None)
    names = ["time"] + [f"v({node})" for node in columns]
    np.savetxt(path, np.c_[time, *columns.values()], header=" ".join(names), comments="")
    return path


def read_sizes(path):
    return [bench.Waves(path)] * bench.SIZES


def test_fit_gates_pass_and_fail(tmp_path):
    waves = read_sizes(write_waves(tmp_path / "taps.dat"))
    assert bench.check_fit_gates(waves) == pytest.approx(-0.9)

    def late(time):
        inside = (time >= 20 * PERIOD) & (time < 21 * PERIOD)
        return np.where(inside, 1.3, 0.0)

    waves = read_sizes(write_waves(tmp_path / "late.dat", {"g3n": late}))
    with pytest.raises(bench.BenchError, match=r"size 3 n 0\.400 V in period 20"):
        bench.check_fit_gates(waves)

    # the core's gate is an inner net of the core cell
    waves = read_sizes(write_waves(tmp_path / "core.dat", {"xt7.xdut.gatep": late}))
    with pytest.raises(bench.BenchError, match="size 7 p"):
        bench.check_fit_gates(waves)


def test_fit_gates_missing_or_garbled_waves(tmp_path):
    waves = read_sizes(write_waves(tmp_path / "drop.dat", drop="s5"))
    with pytest.raises(bench.BenchError, match=r"lacks v\(s5\)"):
        bench.check_fit_gates(waves)
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.Waves(write_waves(tmp_path / "short.dat", stop=30 * PERIOD))

    path = write_waves(tmp_path / "nan.dat")
    lines = path.read_text().splitlines()
    lines[100] = re.sub(r"\S+$", "nan", lines[100])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.Waves(path)
    lines[100] = lines[100].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((bench.BenchError, ValueError)):
        bench.Waves(path)


@pytest.mark.parametrize("text, expected", [
    ("sample 0 0.1\nopen_gate_v = -0.455083\n", -0.455083),
    ("open_gate_v = 0.25\n", 0.25),
])
def test_core_open_gate(text, expected):
    assert bench.core_open_gate_v(text) == pytest.approx(expected)


@pytest.mark.parametrize("text, reason", [
    ("open_gate_v = 0.35\n", "more than 0.3"),
    ("sample 0 0.1\n", "0 open_gate_v lines"),
    ("open_gate_v = -0.4\nopen_gate_v = -0.5\n", "2 open_gate_v lines"),
    ("open_gate_v = high\n", "garbled"),
    ("open_gate_v = nan\n", "nan"),
])
def test_core_open_gate_rejects(text, reason):
    with pytest.raises(bench.BenchError, match=reason):
        bench.core_open_gate_v(text)


def test_core_deck_keeps_the_fit_tolerance(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    bench.write_core_deck(tmp_path, "/kit/header.spice", "/cells/netlist.spice")
    lines = (tmp_path / "model_core.sp").read_text().splitlines()
    assert lines[1:4] == [".include /kit/header.spice", ".include /cells/netlist.spice",
                          ".include buffer.sp"]
    tolerances = [float(value) for value in
                  re.findall(r"(?mi)^\.options?\b.*\breltol=(\S+)", "\n".join(lines))]
    assert len(tolerances) >= 2
    assert tolerances[-1] == bench.RELTOL
    assert tolerances[0] != bench.RELTOL
    control = lines.index(".control")
    assert lines[control - 1] == f".option reltol={bench.RELTOL:g}"

    source = tmp_path / "plain.sp"
    source.write_text("title\n.option reltol=1e-4\nv1 a 0 1\n.end\n")
    with pytest.raises(bench.BenchError, match="control"):
        bench.write_core_deck(tmp_path, "h", "n", source)


def test_fit_decks_hold_one_size_each(tmp_path):
    template = (MODEL / "model_taps.sp").read_text()
    for size in range(bench.SIZES):
        deck = bench.fit_deck(template, size)
        assert re.findall(r"(?m)^xt(\d+) ", deck) == [str(size)]
        assert f"wrdata fit_{size}.dat v(vdd) v(s{size}) " in deck
        assert f"v({bench.gate_node(size, 'n')})" in deck
        assert "@" not in deck.replace("@HEADER@", "").replace("@NETLIST@", "") \
            .replace("@INCLUDES@", "").replace("@RELTOL@", "").replace("@STOP@", "")

    lines = template.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("xt3 "))
    for broken in (lines[:first] + lines[first + 1:], lines + [lines[first]]):
        with pytest.raises(bench.BenchError, match="one xt line"):
            bench.fit_deck("\n".join(broken), 3)


def test_fit_reads_lie_where_the_plates_are_grounded():
    deck = (MODEL / "model_taps.sp").read_text()
    delay, width = re.search(r"(?m)^vshr .*pulse\(0 \{vdd\} ([\d.]+)n \S+ \S+ ([\d.]+)n 25n\)",
                             deck).groups()
    rise, fall = float(delay) * 1e-9, (float(delay) + float(width)) * 1e-9
    assert bench.FALL + 3e-9 < rise
    for period, first in bench.fit_reads():
        assert rise + 1e-9 < first <= bench.HELD_AT < fall
    assert rise + 1e-9 < bench.CHARGE_BEFORE < bench.CHARGE_ON[0] < bench.CHARGE_ON[1] \
        < bench.CHARGE_AFTER < bench.HELD_AT
    assert {period for period, _ in bench.fit_reads()} >= {bench.CAP_PERIOD,
                                                          *range(bench.DC_FIRST, bench.STOP_PERIODS)}


@pytest.mark.parametrize("word", ["conducting", "slipped", "unread"])
def test_tap_breakdown_rejects_a_flagged_read(word):
    lines = [f"tap {tap} frame {frame} {0.3 * math.cos(2 * math.pi * 3 * frame / 16):.9e}"
             for tap in range(measure.TAP_COUNT) for frame in range(16)]
    assert post_taps.read_taps("\n".join(lines), measure.TAP_COUNT, 16).shape == (15, 16)
    lines[5 * 16 + 4] = f"tap 5 frame 4 {word} 0.42"
    with pytest.raises(ValueError, match=f"tap 5 frame 4 {word}"):
        post_taps.read_taps("\n".join(lines), measure.TAP_COUNT, 16)


def test_tolerance_follows_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert bench.reltol() == bench.RELTOL == 1e-6
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert bench.reltol() == bench.RELTOL_OFF_TT == 1e-5
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(bench.BenchError, match="SIGNOFF_CORNER"):
        bench.reltol()
