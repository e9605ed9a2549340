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


def response_log(frames, times):
    return ([f"frame {k} {value:.12e}" for k, value in enumerate(frames)]
            + [f"tap {k} {value:.12e}" for k, value in enumerate(times)])


def test_post_response(tmp_path):
    write_log(tmp_path, response_log(frame_outputs(CAPS / 1000, -0.3), 2e-6 + TIMES))
    result = run("post_response.py", "--step", -0.3, folder=tmp_path)
    values = figures(result)
    assert values["atten_db"] == pytest.approx(42.88, abs=0.05)
    assert values["bw_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert f"weight 7 {CAPS[7] / CAPS.sum():.6f}" in result.stdout

    write_log(tmp_path, response_log(frame_outputs(CAPS, 0.3)[:15], TIMES))
    assert_fails(run("post_response.py", "--step", 0.3, folder=tmp_path))
    write_log(tmp_path, response_log(frame_outputs(CAPS, 0.3), TIMES))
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

    return [(value(f"tap{tap}_width"), value(f"tap{tap}_side")) for tap in range(measure.TAP_COUNT)]


def test_tap_table():
    table = tap_table()
    assert table == table[::-1]

    # tap 7 is the core, whose mim is trimmed by its drawn top-plate wire; the channel
    # carries that wire, and the two make up the row's capacitance
    core = (ROOT / "circuit" / "core.sp").read_text()
    width, side = table[7]
    assert re.search(rf"(?m)^xsamp .* sampler w={width:g}$", core)
    trimmed = {float(value) for value in re.findall(r"(?m)^xc7[pn] .* w=([\d.]+) l=\1$", core)}
    assert len(trimmed) == 1
    wires = re.findall(r"(?m)^cw7[pn] t7[pn] vss ([\d.]+)f$", (ROOT / "circuit" / "channel.sp").read_text())
    assert len(wires) == 2 and wires[0] == wires[1]
    drawn = 2.0 * (trimmed.pop() + 0.15) ** 2 + float(wires[0])
    assert drawn == pytest.approx(2.0 * (side + 0.15) ** 2, rel=2e-3)

    # kit nominal mim: 2 fF/um2 and 0.15 um of edge growth
    caps = [2.0 * (side + 0.15) ** 2 for _, side in table]
    np.testing.assert_allclose(caps, measure.TAP_CAPS_FF, rtol=2e-3)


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
