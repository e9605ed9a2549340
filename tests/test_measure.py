import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
CASES = ROOT / "tests" / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
sys.path.insert(0, str(BENCH))

import measure  # noqa: E402
import post_taps  # noqa: E402

CAPS = np.array(measure.TAP_CAPS_FF)
TIMES = measure.ideal_times_s()


def tone(n, bin_, amplitude=1.0, phase=0.3):
    return amplitude * np.cos(2 * np.pi * bin_ * np.arange(n) / n + phase)


def dbc(level):
    return 10 ** (level / 20)


def run(script, *args, folder=None, env=None):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    environment.update(env or {})
    return subprocess.run([sys.executable, str(BENCH / script), *map(str, args)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def assert_fails(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert " = " not in result.stdout


# sfdr

def test_sfdr_single_spur():
    record = tone(128, 3, 0.6) + tone(128, 9, 0.6 * dbc(-60), 1.1)
    assert measure.sfdr_db(record, 3) == pytest.approx(60.0, abs=0.1)


def test_sfdr_largest_spur_wins():
    record = tone(128, 3) + tone(128, 6, dbc(-70), 0.2) + tone(128, 9, dbc(-65), 2.0)
    assert measure.sfdr_db(record, 3) == pytest.approx(65.0, abs=0.1)


def test_sfdr_amplitude_not_power():
    signal, spur = tone(128, 3), tone(128, 9, dbc(-60))
    base = measure.sfdr_db(signal + spur, 3)
    assert measure.sfdr_db(2 * (signal + spur), 3) == pytest.approx(base, abs=1e-9)
    assert measure.sfdr_db(signal + 2 * spur, 3) == pytest.approx(base - 6.02, abs=0.01)
    assert measure.sfdr_db(2 * signal + spur, 3) == pytest.approx(base + 6.02, abs=0.01)


def test_sfdr_channel_record_aliased_hd3():
    # the third harmonic of bin 3 in 16 samples folds from bin 9 to bin 7
    record = tone(16, 3) + tone(16, 6, dbc(-70), 0.5) + tone(16, 9, dbc(-62), 1.0)
    spectrum = np.abs(np.fft.rfft(record))
    assert np.argsort(spectrum)[-2] == 7
    assert measure.sfdr_db(record, 3) == pytest.approx(62.0, abs=0.1)


@pytest.mark.parametrize("record, bin_", [
    (tone(100, 3), 3),
    (np.where(np.arange(128) == 5, np.nan, tone(128, 3)), 3),
    (tone(4, 1), 1),
    (tone(128, 3) + tone(128, 5, 2.0), 3),
    (tone(128, 3), 0),
    (tone(128, 3), 64),
])
def test_sfdr_rejects(record, bin_):
    with pytest.raises(ValueError):
        measure.sfdr_db(record, bin_)


# fir response

def test_ideal_response():
    assert measure.attenuation_db(CAPS, TIMES) == pytest.approx(42.88, abs=0.05)
    assert measure.ideal_bandwidth_hz() == pytest.approx(1.7217e6, rel=5e-4)
    assert measure.bw_error_pct(CAPS / 8, TIMES + 1e-6) == pytest.approx(0.0, abs=1e-4)


def test_response_symmetries():
    freqs = np.linspace(0, 20e6, 401)
    forward = np.abs(measure.fir_response(CAPS, TIMES, freqs))
    backward = np.abs(measure.fir_response(CAPS, -TIMES, freqs))
    np.testing.assert_allclose(backward, forward, rtol=1e-12, atol=1e-9)

    flipped = CAPS.copy()
    flipped[0] = -flipped[0]
    assert abs(measure.attenuation_db(flipped, TIMES) - measure.attenuation_db(CAPS, TIMES)) > 1.0


def test_tap_time_error_lowers_attenuation():
    skewed = TIMES.copy()
    skewed[[0, 4, 8, 12]] += 150e-12
    drop = measure.attenuation_db(CAPS, TIMES) - measure.attenuation_db(CAPS, skewed)
    assert 1.5 < drop < 4.0


# tap weights

def frame_outputs(weights, step, offset=0.0123):
    return np.append(offset + np.asarray(weights) * step, offset)


def test_weights_round_trip():
    weights = CAPS / CAPS.sum()
    np.testing.assert_allclose(measure.weights_from_frames(frame_outputs(weights, 0.3), 0.3),
                               weights, rtol=1e-12)


def test_weights_reject():
    good = frame_outputs(CAPS, 0.3)
    with pytest.raises(ValueError):
        measure.weights_from_frames(good[:15], 0.3)
    with pytest.raises(ValueError):
        measure.weights_from_frames(np.where(np.arange(16) == 4, np.nan, good), 0.3)
    with pytest.raises(ValueError):
        measure.weights_from_frames(good, 0.0)

    lines = [f"frame {k} {value}" for k, value in enumerate(good)]
    with pytest.raises(ValueError, match="missing"):
        measure.read_indexed("\n".join(lines[:7] + lines[8:]), "frame", 16)
    with pytest.raises(ValueError, match="twice"):
        measure.read_indexed("\n".join(lines + [lines[3]]), "frame", 16)


# sampling instants

TAP_JUNCTIONS = np.where(np.arange(15) == 7, 8.25, 2.05 * np.array(measure.TAP_WIDTHS_UM))


def fraction(cap, top, bottom):
    return (top + cap * bottom / (cap + bottom)) / (cap + top)


def tap4_fraction():
    ratio = 168.0 / 243.2
    return fraction(168.0 - 9.0 * ratio, 9.0 * ratio + 2.05 * 2.76, 8.5 * ratio + 3.9 * 2.76)


def test_tap_parasitics_known_answer():
    plates, top, bottom = measure.tap_parasitics_ff()
    assert plates[0] == pytest.approx(18.4895, abs=1e-4)
    assert top[0] == pytest.approx(1.5715, abs=1e-4)
    assert bottom[0] == pytest.approx(2.3091, abs=1e-4)
    assert (plates[7], top[7], bottom[7]) == pytest.approx((223.7, 27.75, 15.6))
    np.testing.assert_allclose(plates + top - TAP_JUNCTIONS, CAPS, rtol=1e-12)
    for values in (plates, top, bottom):
        np.testing.assert_allclose(values, values[::-1])
    assert list(measure.TAP_WIDTHS_UM) == [width for width, _, _ in tap_table()[0]]


def test_tap_parasitics_follow_the_tap_table():
    raw = spice_params(ROOT / "circuit" / "taps.sp")
    assert measure.TOP_WIRE_FF == float(raw["core_wire"])
    assert measure.BOTTOM_WIRE_FF == float(raw["core_bottom"])
    assert measure.CORE_TOP_WIRE_FF == pytest.approx(float(raw["core_fringe"]) + float(raw["core_wire"]))


def test_late_fraction_known_answer():
    assert measure.late_fraction(100.0, 0.0, 0.0) == 0.0
    assert measure.late_fraction(100.0, 10.0, 25.0) == pytest.approx(30 / 110, rel=1e-12)
    assert measure.late_fraction(200.0, 10.0, 25.0) == pytest.approx((10 + 5000 / 225) / 210, rel=1e-12)
    assert measure.late_fraction(100.0, 10.0, 1e12) == pytest.approx(1.0, abs=1e-6)

    fractions = measure.tap_late_fractions()
    assert fractions[7] == pytest.approx(0.1684, abs=1e-4)
    assert fractions[4] == pytest.approx(tap4_fraction(), rel=1e-12)
    assert fractions[0] == pytest.approx(0.1807, abs=1e-4)
    np.testing.assert_allclose(fractions, fractions[::-1])


@pytest.mark.parametrize("cap, top, bottom", [(0.0, 10.0, 25.0), (100.0, -1.0, 25.0),
                                              (100.0, 10.0, -1.0), (100.0, math.nan, 25.0)])
def test_late_fraction_rejects(cap, top, bottom):
    with pytest.raises(ValueError):
        measure.late_fraction(cap, top, bottom)


def test_effective_instants():
    bottom = np.array([10e-9, 35e-9])
    top = bottom + [1e-9, 0.4e-9]
    np.testing.assert_allclose(measure.effective_instants(bottom, top, [0.2, 0.5]),
                               [10.2e-9, 35.2e-9], rtol=1e-12)

    with pytest.raises(ValueError, match="tap 1: top switch opens 100 ps before"):
        measure.effective_instants(bottom, [11e-9, 34.9e-9], [0.2, 0.5])
    with pytest.raises(ValueError):
        measure.effective_instants(bottom, top[:1], [0.2, 0.5])
    with pytest.raises(ValueError):
        measure.effective_instants(bottom, [11e-9, math.nan], [0.2, 0.5])


def test_read_instants():
    bottom = TIMES + 13.2e-9
    top = bottom + 0.5e-9
    lines = ([f"bottom {k} {value:.12e}" for k, value in enumerate(bottom)]
             + [f"top {k} {value:.12e}" for k, value in enumerate(top)])
    read_bottom, read_top, instants = measure.read_instants("\n".join(lines))
    np.testing.assert_allclose(read_top - read_bottom, 0.5e-9, rtol=1e-9)
    assert instants[4] - bottom[4] == pytest.approx(tap4_fraction() * 0.5e-9, rel=1e-6)
    with pytest.raises(ValueError, match="missing"):
        measure.read_instants("\n".join(lines[:20] + lines[21:]))


def test_instant_spread_known_answer():
    offsets = np.zeros(15)
    offsets[[4, 10]] = [30e-12, -30e-12]
    spread = measure.instant_spread(TIMES + 14e-9 + offsets)
    assert spread.rms_s == pytest.approx(30e-12 * math.sqrt(2 / 15), rel=1e-6)
    assert spread.max_s == pytest.approx(30e-12, rel=1e-6)
    assert spread.tap in (4, 10)
    assert measure.instant_spread(TIMES + 3e-9).max_s == pytest.approx(0.0, abs=1e-18)


def test_instant_spread_either_order():
    # deviations from the mean of -1 ps: +41 ps and -54 ps
    offsets = np.zeros(15)
    offsets[[3, 11]] = [40e-12, -55e-12]
    spread = measure.instant_spread(TIMES + offsets)
    assert (spread.tap, spread.max_s) == (11, pytest.approx(54e-12, rel=1e-6))
    offsets[[3, 11]] = [-55e-12, 40e-12]
    spread = measure.instant_spread(TIMES + offsets)
    assert (spread.tap, spread.max_s) == (3, pytest.approx(54e-12, rel=1e-6))


def test_instant_spread_rejects():
    with pytest.raises(ValueError):
        measure.instant_spread(TIMES[:14])
    with pytest.raises(ValueError):
        measure.instant_spread(np.where(np.arange(15) == 6, np.nan, TIMES))


def test_longest_open_delay_either_order():
    bottom = TIMES + 13e-9
    top = bottom + 0.6e-9
    top[[2, 9]] += [0.5e-9, 0.3e-9]
    assert measure.longest_open_delay(bottom, top) == (pytest.approx(1.1e-9), 2)
    top[[2, 9]] = bottom[[2, 9]] + [0.9e-9, 1.1e-9]
    assert measure.longest_open_delay(bottom, top) == (pytest.approx(1.1e-9), 9)
    with pytest.raises(ValueError):
        measure.longest_open_delay(bottom, top[:14])


def step_gate_lines(raised=None):
    raised = raised or {}
    return [f"stepgate {tap} {side} {raised.get((tap, side), -0.9 if side == 'p' else -0.6)}"
            for side in "pn" for tap in range(15)]


def test_read_step_gates():
    gates = measure.read_step_gates("\n".join(step_gate_lines({(3, "n"): 0.2})))
    assert len(gates) == 30
    assert gates[3, "n"] == 0.2
    assert gates[3, "p"] == -0.9

    lines = step_gate_lines()
    for broken, message in [(lines[:17] + lines[18:], "missing"),
                            (lines + [lines[5]], "twice"),
                            (lines[:4] + ["stepgate 4 p"] + lines[5:], "garbled"),
                            (lines[:4] + ["stepgate 4 x -0.9"] + lines[5:], "garbled"),
                            (lines[:4] + ["stepgate 4 p nan"] + lines[5:], "garbled"),
                            (lines[:4] + ["stepgate 15 p -0.9"] + lines[5:], "garbled"),
                            (lines[:4] + ["stepgate 4 p -100"] + lines[5:], "no time point")]:
        with pytest.raises(ValueError, match=message):
            measure.read_step_gates("\n".join(broken))


def test_raised_gates_either_order():
    gates = {(2, "p"): 0.7, (12, "n"): 1.1, (5, "p"): 0.5, (6, "n"): -0.6}
    assert measure.raised_gates(gates) == [(1.1, 12, "n"), (0.7, 2, "p")]
    gates[2, "p"], gates[12, "n"] = 1.1, 0.7
    assert measure.raised_gates(gates) == [(1.1, 2, "p"), (0.7, 12, "n")]
    assert measure.raised_gates({(0, "p"): 0.49}) == []


# terminal stress

def stress_records(device, top, volts):
    return [measure.StressRecord(device, pair, value, top)
            for pair, value in zip(measure.PAIRS, volts)]


def test_worst_stress_either_order():
    a = stress_records("x1.xa", 1.8, [1.0, 1.2, 1.9, 0.5, 0.4, 0.3])
    b = stress_records("x1.xb", 1.8, [1.0, 1.7, 0.2, 1.85, 0.4, 0.3])
    for records in (a + b, b + a):
        worst = measure.worst_stress(records, 1.8).overall
        assert (worst.device, worst.pair, worst.volts) == ("x1.xa", "db", 1.9)

    b = stress_records("x1.xb", 1.8, [1.0, 1.7, 0.2, 1.95, 0.4, 0.3])
    for records in (a + b, b + a):
        worst = measure.worst_stress(records, 1.8).overall
        assert (worst.device, worst.pair, worst.volts) == ("x1.xb", "gs", 1.95)


def test_boosted_and_rail_split():
    boosted = stress_records("x1.xsw", 2.6, [1.7, 0.9, 0.9, 1.7, 2.6, 0.9])
    rail = stress_records("x1.xinv", 1.84, [1.8, 1.8, 1.84, 1.8, 1.8, 0.0])
    summary = measure.worst_stress(rail + boosted, 1.8)
    assert summary.overall == (2.6, "x1.xsw", "gb")
    assert summary.boosted == (2.6, "x1.xsw", "gb")
    assert summary.rail == (1.84, "x1.xinv", "db")
    assert summary.boosted_devices == ("x1.xsw",)


def stress_line(device, volts, tops):
    pairs = " ".join(f"{pair} {value}" for pair, value in zip(measure.PAIRS, volts))
    terminals = " ".join(f"top_{name} {value}" for name, value in zip("dgsb", tops))
    return f"stress {device} {pairs} {terminals}"


STRESS_LOG = "\n".join([
    "No. of Data Rows : 2001",
    stress_line("x1.xsw.xm1", [1.4, 0.9, 0.9, 1.4, 2.3, 0.9], [0.9, 2.3, 0.9, 0]),
    stress_line("x1.xinv.x0", [1.8, 1.81, 0, 1.8, 1.8, 1.81], [0, 1.8, 1.81, 0]),
    "stress_total 2",
    "",
])


def test_read_stress_rejects():
    assert len(measure.read_stress(STRESS_LOG)) == 12
    with pytest.raises(ValueError, match="garbled"):
        measure.read_stress(STRESS_LOG.replace("gb 2.3", "gb "))
    with pytest.raises(ValueError, match="twice"):
        measure.read_stress(STRESS_LOG.replace("x1.xinv.x0", "x1.xsw.xm1"))
    with pytest.raises(ValueError, match="no stress"):
        measure.read_stress("ngspice log without probes\n")


# post scripts

def write_log(folder, lines, name="run.log"):
    (folder / name).write_text("Circuit: channel\n" + "\n".join(lines) + "\nNote: done\n")


def test_post_sfdr(tmp_path):
    record = tone(128, 3, 0.6) + tone(128, 9, 0.6 * dbc(-60), 1.1)
    write_log(tmp_path, [f"sample {k} {value:.12e}" for k, value in enumerate(record)])
    assert figures(run("post_sfdr.py", "--bin", 3, "--count", 128, folder=tmp_path)) == \
        pytest.approx({"sfdr_db": 60.0}, abs=0.1)

    channel = tone(16, 3) + tone(16, 9, dbc(-62))
    write_log(tmp_path, [f"sample {k} {value:.12e}" for k, value in enumerate(channel)], "channel.log")
    result = run("post_sfdr.py", "--bin", 3, "--count", 16, "--file", "channel.log", folder=tmp_path)
    assert figures(result)["sfdr_db"] == pytest.approx(62.0, abs=0.1)


@pytest.mark.parametrize("lines, count", [
    ([], 128),
    ([f"sample {k} 0.5" for k in range(127)], 128),
    ([f"sample {k} {math.cos(k)}" for k in range(128)], 64),
    ([f"sample {k} {'nan' if k == 9 else math.cos(k)}" for k in range(128)], 128),
    ([f"sample {k} {math.cos(k)}" for k in range(128)] + ["sample 5"], 128),
])
def test_post_sfdr_fails(tmp_path, lines, count):
    write_log(tmp_path, lines)
    assert_fails(run("post_sfdr.py", "--bin", 3, "--count", count, folder=tmp_path))


def test_post_scripts_fail_without_log(tmp_path):
    assert_fails(run("post_sfdr.py", "--bin", 3, "--count", 128, folder=tmp_path))
    assert_fails(run("post_response.py", "--step", 0.3, folder=tmp_path))
    assert_fails(run("post_stress.py", "--vdd-from-env", folder=tmp_path, env={"SIGNOFF_VDD": "1.8"}))
    (tmp_path / "run.log").write_text("")
    assert_fails(run("post_stress.py", "--vdd-from-env", folder=tmp_path, env={"SIGNOFF_VDD": "1.8"}))


def response_log(frames, bottom, top, gates=None):
    return ([f"frame {k} {value:.12e}" for k, value in enumerate(frames)]
            + [f"bottom {k} {value:.12e}" for k, value in enumerate(bottom)]
            + [f"top {k} {value:.12e}" for k, value in enumerate(top)]
            + step_gate_lines(gates))


def test_post_response(tmp_path):
    bottom = TIMES + 13.2e-9
    write_log(tmp_path, response_log(frame_outputs(CAPS / 1000, -0.3), bottom, bottom))
    result = run("post_response.py", "--step", -0.3, folder=tmp_path)
    values = figures(result)
    assert values["atten_db"] == pytest.approx(42.88, abs=0.05)
    assert values["bw_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert values["instant_rms_ps"] == pytest.approx(0.0, abs=0.01)
    assert values["instant_max_ps"] == pytest.approx(0.0, abs=0.01)
    assert values["open_delay_max_ns"] == pytest.approx(0.0, abs=1e-4)
    assert f"weight 7 {CAPS[7] / CAPS.sum():.6f}" in result.stdout


def test_post_response_uses_effective_instants(tmp_path):
    # tap 4's top switch opens 1 ns after its bottom plate, which moves its instant by beta
    bottom = TIMES + 13.2e-9
    top = bottom.copy()
    top[4] += 1e-9
    write_log(tmp_path, response_log(frame_outputs(CAPS / 1000, 0.3), bottom, top))
    values = figures(run("post_response.py", "--step", 0.3, folder=tmp_path))

    shift = tap4_fraction() * 1e-9
    effective = bottom.copy()
    effective[4] += shift
    assert values["open_delay_max_ns"] == pytest.approx(1.0, abs=1e-4)
    assert values["instant_max_ps"] == pytest.approx(shift * 14 / 15 * 1e12, abs=0.01)
    assert values["instant_rms_ps"] == pytest.approx(shift * math.sqrt(14) / 15 * 1e12, abs=0.01)
    assert values["atten_db"] == pytest.approx(measure.attenuation_db(CAPS, effective), abs=1e-3)
    assert abs(values["atten_db"] - measure.attenuation_db(CAPS, top)) > 1.0
    assert abs(values["atten_db"] - measure.attenuation_db(CAPS, bottom)) > 0.1


def test_post_response_fails(tmp_path):
    frames = frame_outputs(CAPS, 0.3)
    bottom = TIMES + 13.2e-9
    top = bottom + 0.8e-9

    write_log(tmp_path, response_log(frames, bottom, top, {(6, "n"): 0.62}))
    result = run("post_response.py", "--step", 0.3, folder=tmp_path)
    assert_fails(result)
    assert "tap 6 n 0.620 V" in result.stderr

    early = top.copy()
    early[9] = bottom[9] - 0.2e-9
    for lines in (response_log(frames, bottom, early),
                  response_log(frames[:15], bottom, top),
                  response_log(frames, bottom[:14], top),
                  response_log(frames, bottom, top)[:-1],
                  [line.replace("top 3 ", "top 3 x") for line in response_log(frames, bottom, top)]):
        write_log(tmp_path, lines)
        assert_fails(run("post_response.py", "--step", 0.3, folder=tmp_path))

    write_log(tmp_path, response_log(frames, bottom, top))
    assert figures(run("post_response.py", "--step", 0.3, folder=tmp_path))
    assert_fails(run("post_response.py", "--step", 0, folder=tmp_path))


def test_post_stress(tmp_path):
    (tmp_path / "run.log").write_text(STRESS_LOG)
    result = run("post_stress.py", "--vdd-from-env", folder=tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert figures(result) == {"vmax_v": 2.3, "vmax_boosted_v": 2.3, "vmax_rail_v": 1.81}
    assert "worst device x1.xsw.xm1 pair gb 2.3000 V" in result.stdout

    for broken in (STRESS_LOG.replace("sb 0.9", "sb 0.9x"),
                   STRESS_LOG.replace("stress_total 2", "stress_total 3"),
                   STRESS_LOG.replace("x1.xinv.x0", "x1.xsw.xm1")):
        (tmp_path / "run.log").write_text(broken)
        assert_fails(run("post_stress.py", "--vdd-from-env", folder=tmp_path, env={"SIGNOFF_VDD": "1.8"}))
    (tmp_path / "run.log").write_text(STRESS_LOG)
    assert_fails(run("post_stress.py", "--vdd-from-env", folder=tmp_path))


# sampled noise

KT = 1.380649e-23 * 300.15


def ideal_states():
    states = {f"tap{k}": (math.sqrt(2 * KT / (c * 1e-15)), c * 1e-15)
              for k, c in enumerate(measure.TAP_CAPS_FF[:8])}
    states["share"] = (1e-9, 0.0)
    states["reset"] = (1e-9, 0.0)
    return states


def test_output_noise_known_answer():
    # kT/C on every tap, shared with weights Ci/Ctot, gives 2kT*CFIR/Ctot^2 differential
    cfir = sum(measure.TAP_CAPS_FF) * 1e-15
    expected = math.sqrt(2 * KT * cfir) / measure.TOTAL_CAP_F
    assert measure.output_noise_vrms(ideal_states()) == pytest.approx(expected, rel=1e-4)

    states = ideal_states()
    states["share"] = (30e-6, 0.0)
    assert measure.output_noise_vrms(states) == pytest.approx(math.hypot(expected, 30e-6), rel=1e-4)
    states = ideal_states()
    states["reset"] = (50e-6, 0.0)
    weight = (measure.ADC_CAP_F + measure.OUTPUT_PARASITIC_F) / measure.TOTAL_CAP_F
    assert measure.output_noise_vrms(states) == pytest.approx(math.hypot(expected, weight * 50e-6), rel=1e-4)


def test_ktc_ratio_catches_an_open_switch():
    assert all(ratio == pytest.approx(1.0) for _, ratio in measure.ktc_ratios(ideal_states(), 27.0))
    states = ideal_states()
    vrms, cap = states["tap3"]
    states["tap3"] = (0.1 * vrms, cap)
    with pytest.raises(ValueError, match="tap3"):
        measure.ktc_ratios(states, 27.0)


def test_weak_gates_either_order():
    strong, weak = ("tap7p", 1.29, 1.30), ("sharep", 0.70, 1.34)
    assert measure.weak_gates([strong, weak]) == ["sharep"]
    assert measure.weak_gates([weak, strong]) == ["sharep"]
    assert measure.weak_gates([("tap0p", 1.01, 1.10)]) == []


def noise_log(states, gates):
    return ([f"noise {name} {vrms:.6e} {cap:.6e}" for name, (vrms, cap) in states.items()]
            + [f"vgs {name} {vgs} {boost}" for name, vgs, boost in gates])


def test_post_noise(tmp_path):
    gates = [("tap7p", 1.29, 1.29), ("reset", 1.34, 1.34)]
    write_log(tmp_path, noise_log(ideal_states(), gates))
    result = run("post_noise.py", folder=tmp_path, env={"SIGNOFF_TEMP": "27"})
    cfir = sum(measure.TAP_CAPS_FF) * 1e-15
    assert figures(result)["vn_uvrms"] == pytest.approx(
        1e6 * math.sqrt(2 * KT * cfir) / measure.TOTAL_CAP_F, abs=0.01)

    write_log(tmp_path, noise_log(ideal_states(), gates + [("tap2n", 0.4, 1.1)]))
    assert_fails(run("post_noise.py", folder=tmp_path, env={"SIGNOFF_TEMP": "27"}))

    states = ideal_states()
    del states["share"]
    write_log(tmp_path, noise_log(states, gates))
    assert_fails(run("post_noise.py", folder=tmp_path, env={"SIGNOFF_TEMP": "27"}))

    write_log(tmp_path, noise_log(ideal_states(), gates) + ["noise tap4 1e-4"])
    assert_fails(run("post_noise.py", folder=tmp_path, env={"SIGNOFF_TEMP": "27"}))
    write_log(tmp_path, noise_log(ideal_states(), []))
    assert_fails(run("post_noise.py", folder=tmp_path, env={"SIGNOFF_TEMP": "27"}))
    write_log(tmp_path, noise_log(ideal_states(), gates))
    assert_fails(run("post_noise.py", folder=tmp_path))


# stress probes

def test_stress_probes_expand_cells(tmp_path):
    top = "x1 in out clk boost vdd stage"
    result = run("stress_probes.py", "--top", top, "--pdk-root", PDK_ROOT, CASES / "stress_cells.sp")
    assert result.returncode == 0, result.stderr
    assert "v(x1.mid)-v(boost)" in result.stdout
    devices = [line.split()[2] for line in result.stdout.splitlines() if line.startswith('echo "stress ')]
    assert devices == ["x1.xsw.xm1", "x1.xinv.x0", "x1.xinv.x1", "x1.xm2"]

    result = run("stress_probes.py", "--top", top, "--leave-cells-out", CASES / "stress_cells.sp")
    assert 'echo "unprobed x1.xinv sky130_fd_sc_hd__inv_1"' in result.stdout
    assert 'echo "stress_total 2"' in result.stdout
    assert_fails(run("stress_probes.py", "--top", top, "--pdk-root", tmp_path, CASES / "stress_cells.sp"))


def test_stress_probes_drawn_cell(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(
        ".subckt inner a b\nxm1 a n b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        "xm2 n a b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
        ".subckt block a b\nx1 a mid inner\nx2 mid b inner\n.ends\n")
    top = "xtop p q block"
    result = run("stress_probes.py", "--top", top, "--drawn", "block", cells)
    assert result.returncode == 0, result.stderr
    assert "v(xtop.x1_n)-v(p)" in result.stdout
    assert "v(xtop.x2_n)-v(xtop.mid)" in result.stdout
    assert "xtop.x1.n" not in result.stdout
    devices = [line.split()[2] for line in result.stdout.splitlines() if line.startswith('echo "stress ')]
    assert devices == ["xtop.x1_xm1", "xtop.x1_xm2", "xtop.x2_xm1", "xtop.x2_xm2"]

    result = run("stress_probes.py", "--top", top, cells)
    assert "v(xtop.x1.n)-v(p)" in result.stdout


@pytest.mark.parametrize("body", [
    "xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1\nxq a b missing_cell",
    "xm1 a b 0 sky130_fd_pr__nfet_01v8 w=1",
    "m1 a b 0 0 nfet_01v8 w=1",
    "xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1\n.subckt inner a",
    "xm1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1",
])
def test_stress_probes_strict(tmp_path, body):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(f".subckt top a b\n{body}\n.ends\n")
    assert_fails(run("stress_probes.py", "--top", "x1 n1 n2 top", netlist))


def test_stress_probes_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "stress deck with bench constructs",
        ".include $ROOT/tests/cases/stress_cells.sp $ cells under test",
        ".model logic_in adc_bridge in_low=0.9 in_high=0.9",
        "aadc [clk_a] [clk_d] logic_in",
        "dclamp boost vdd dmod",
        "x1 in out clk boost vdd stage",
        ".control", "tran 1n 10n", ".endc", ".end", ""]))
    result = run("stress_probes.py", "--deck", deck, "--pdk-root", PDK_ROOT)
    assert result.returncode == 0, result.stderr
    assert 'echo "stress_total 4"' in result.stdout

    deck.write_text(deck.read_text().replace("$ROOT", "$STRESS_UNSET_ROOT"))
    assert_fails(run("stress_probes.py", "--deck", deck, "--pdk-root", PDK_ROOT))


def test_stress_probes_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    for case in ("stress_tb.sp", "stress_cells.sp"):
        shutil.copy(CASES / case, tmp_path)
    result = run("stress_probes.py", "--deck", tmp_path / "stress_tb.sp",
                 "--output", tmp_path / "stress_probes.ctl", "--save-output", tmp_path / "stress_save.ctl")
    assert result.returncode == 0, result.stderr
    subprocess.run(["ngspice", "-b", "stress_tb.sp", "-o", "run.log"], cwd=tmp_path,
                   capture_output=True, timeout=300, check=True)

    result = run("post_stress.py", "--vdd-from-env", folder=tmp_path, env={"SIGNOFF_VDD": "1.8"})
    values = figures(result)
    assert values["vmax_v"] == pytest.approx(2.3, abs=0.01)
    assert values["vmax_boosted_v"] == pytest.approx(2.3, abs=0.01)
    assert 1.79 < values["vmax_rail_v"] < 1.85
    assert "worst device x1.xsw.xm1 pair gb" in result.stdout


# per-tap distortion

def test_tap_harmonics_known_answer():
    # in 16 frames the second harmonic of bin 3 sits in bin 6 and the third folds to bin 7
    record = 0.02 + tone(16, 3, 0.6) + tone(16, 6, 0.6 * dbc(-71), 0.4) + tone(16, 9, 0.6 * dbc(-63), 1.2)
    amplitude, (hd2, hd3) = post_taps.harmonics_dbc(record, 3)
    assert amplitude == pytest.approx(0.6, rel=1e-9)
    assert hd2 == pytest.approx(-71.0, abs=0.5)
    assert hd3 == pytest.approx(-63.0, abs=0.5)

    _, (hd2, hd3) = post_taps.harmonics_dbc(tone(16, 3) + 2 * tone(16, 9, dbc(-63), 1.2)
                                            + tone(16, 6, dbc(-71), 0.4), 3)
    assert hd3 == pytest.approx(-63.0 + 6.02, abs=0.05)
    assert hd2 == pytest.approx(-71.0, abs=0.05)


@pytest.mark.parametrize("record, bin_", [
    (tone(16, 3) + tone(16, 5, 2.0), 3),
    (np.where(np.arange(16) == 4, np.nan, tone(16, 3)), 3),
    (tone(16, 4) + tone(16, 8, 0.01), 4),
    (tone(16, 3), 8),
    (tone(4, 1), 1),
])
def test_tap_harmonics_reject(record, bin_):
    with pytest.raises(ValueError):
        post_taps.harmonics_dbc(record, bin_)


def tap_lines(records):
    return [f"tap {tap} frame {frame} {value:.9e}"
            for tap, record in enumerate(records) for frame, value in enumerate(record)]


def tap_records():
    return [tone(16, 3, 0.6) + tone(16, 9, 0.6 * dbc(-60 - tap), 0.7) + tone(16, 6, 0.6 * dbc(-80))
            for tap in range(measure.TAP_COUNT)]


def test_read_taps():
    lines = tap_lines(tap_records())
    records = post_taps.read_taps("\n".join(lines[::-1]), measure.TAP_COUNT, 16)
    assert records.shape == (measure.TAP_COUNT, 16)
    np.testing.assert_allclose(records, tap_records(), atol=1e-9)

    for broken, reason in [
        (lines[:40] + lines[41:], "missing"),
        (lines + [lines[7]], "twice"),
        (lines + ["tap 15 frame 0 0.1"], "outside"),
        (lines[:-1] + ["tap 14 frame 15"], "garbled"),
        (lines[:-1] + ["tap 14 frame 15 slipped 7.29e-06"], "garbled"),
        (lines[:-1] + ["tap 14 frame x 0.1"], "garbled"),
        (lines[:-1] + ["tap 14 frame 15 nan"], "garbled"),
    ]:
        with pytest.raises(ValueError, match=reason):
            post_taps.read_taps("\n".join(broken), measure.TAP_COUNT, 16)


def test_post_taps(tmp_path):
    write_log(tmp_path, tap_lines(tap_records()))
    result = run("post_taps.py", "--bin", 3, "--frames", 16, folder=tmp_path)
    assert figures(result) == pytest.approx({"hd2_worst_dbc": -80.0, "hd3_worst_dbc": -60.0}, abs=0.5)
    assert "worst hd3 at tap 0" in result.stdout
    rows = [line.split() for line in result.stdout.splitlines() if re.fullmatch(r" *\d+ .*", line)]
    assert [int(row[0]) for row in rows] == list(range(measure.TAP_COUNT))
    assert float(rows[14][3]) == pytest.approx(-74.0, abs=0.5)

    lines = tap_lines(tap_records())
    for broken in (lines[:-1], lines[:-1] + ["tap 14 frame 15 0.1 V"], []):
        write_log(tmp_path, broken)
        assert_fails(run("post_taps.py", "--bin", 3, "--frames", 16, folder=tmp_path))
    (tmp_path / "run.log").unlink()
    assert_fails(run("post_taps.py", "--bin", 3, "--frames", 16, folder=tmp_path))


# tap table

def spice_params(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith(".param"):
            values.update(item.split("=", 1) for item in line.split()[1:])
    return values


def tap_table():
    raw = spice_params(ROOT / "circuit" / "taps.sp")

    def value(name):
        text = raw[name]
        return value(text[1:-1]) if text.startswith("{") else float(text)

    rows = [(value(f"tap{tap}_width"), value(f"tap{tap}_cap"), value(f"tap{tap}_side"))
            for tap in range(measure.TAP_COUNT)]
    return rows, {name: value(name) for name in ("core_fringe", "core_wire")}


def mim_ff(side):
    # kit nominal mim: 2 fF/um2 and 0.15 um of edge growth
    return 2.0 * (side + 0.15) ** 2


def test_tap_table():
    table, core = tap_table()
    assert table == table[::-1]
    np.testing.assert_allclose([cap for _, cap, _ in table], measure.TAP_CAPS_FF)

    # every mim, its fringe and its wiring, scaled from the drawn core by Ci/C7, make up Ci
    drawn = core["core_fringe"] + core["core_wire"]
    for width, cap, side in table:
        assert mim_ff(side) + drawn * cap / 243.2 == pytest.approx(cap, abs=0.3)

    # tap 7 is the core: its schematic holds the trimmed mim alone and the channel puts the
    # drawn top plate on its tap node
    text = (ROOT / "circuit" / "core.sp").read_text()
    assert re.search(r"(?m)^\+ .* sampler w=4( |$)", text)
    sides = {float(value) for value in re.findall(r"(?m)^xc7[pn] .* w=([\d.]+) l=\1$", text)}
    assert sides == {table[7][2]}
    wires = re.findall(r"(?m)^cw7[pn] t7[pn] vss \{\(core_fringe\+core_wire\)\*1f\}$",
                       (ROOT / "circuit" / "channel.sp").read_text())
    assert len(wires) == 2


def test_tap_table_refuses_a_wrong_trim():
    table, core = tap_table()
    width, cap, side = table[3]
    drawn = core["core_fringe"] + core["core_wire"]
    assert mim_ff(side + 0.1) + drawn * cap / 243.2 != pytest.approx(cap, abs=0.3)
    assert mim_ff(side) + 2 * drawn * cap / 243.2 != pytest.approx(cap, abs=0.3)


@pytest.mark.parametrize("name", ["circuit/channel.sp", "circuit/share.sp", "bench/noise.sp"])
def test_tap_sizes_come_from_the_table(name):
    sized = re.compile(r"(?m)^x\S* .*\b(sampler|sampler_wells|sky130_fd_pr__cap_mim_m3_1|tracking)\b.*$"
                       r"|^xo\d+[pn]? .*$")
    lines = [match[0] for match in sized.finditer((ROOT / name).read_text())]
    assert lines
    literal = [line for line in lines if re.search(r"\b(w|side)=[\d.]", line)
               or "cap_mim" in line and re.search(r"\bl=[\d.]", line)]
    assert literal == []


# extra configuration

def test_extra_config_copies_the_channel():
    def load(name):
        return tomllib.loads((ROOT / name).read_text())

    extra, channel, limits = load("bench/extra.toml"), load("signoff/channel.toml"), load("signoff/channel.limits.toml")
    assert "include" not in extra
    corners = {corner["name"]: corner for corner in extra["corner"]}
    for corner in limits["corner"]:
        assert corners[corner["name"]] == corner
    for corner in corners.values():
        assert corner.get("res") == corner.get("cap")
    assert extra["library"] == channel["library"]
    assert extra["cell"] == channel["cell"]
    core = {bench["name"]: bench for bench in channel["bench"]}["core"]
    assert {bench["name"]: bench for bench in extra["bench"]}["core"] == core
    assert not {bench["name"] for bench in channel["bench"]} & {"taps"}
