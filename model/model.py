#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
ROOT = MODEL.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(MODEL))

import measure  # noqa: E402
import model_fit  # noqa: E402

PERIOD = 25e-9
FALL = 12.55e-9
SETTLE = 8
CAP_PERIOD = 6
FULL_SCALE = 0.6

# A triangle of seven periods a slope, rising through zero at its first sampling instant, so
# every ramp level is sampled on both slopes and the p and n halves see mirrored sets.
TRIANGLE_FIRST = SETTLE
TRIANGLE_PERIODS = 14
TRIANGLE_HALF = 7 * PERIOD
TRIANGLE_ZERO = TRIANGLE_FIRST * PERIOD + FALL
TRIANGLE_START = TRIANGLE_ZERO - TRIANGLE_HALF / 2

# Then DC levels in the order of a sine. Some state of the sampler settles over many periods,
# and a monotonic sweep drags it along and reads a cubic term several times smaller than a
# sine or a shuffled sequence of the same levels gives, so the levels swing about the
# common mode.
LEVELS = FULL_SCALE * np.sin(2 * np.pi * (np.arange(24) + 0.5) / 24)
DC_FIRST = TRIANGLE_FIRST + TRIANGLE_PERIODS
STOP_PERIODS = DC_FIRST + len(LEVELS)
SOURCE_OHM = 1000.0
# probe current per um of switch width, as the fit deck sets it
PROBE_PER_UM = 2.5e-6
SIZES = 8
CORE_SIZE = 7

# instants within a period
PROBE_ON = (5.5e-9, 8.5e-9)
PROBE_BEFORE = 5.4e-9
PROBE_AT = 8.3e-9
RATE_SPAN = 0.5e-9
HELD_AT = 22.5e-9
LEVEL_CHANGE = 24.0e-9
# the charge step for the capacitance comes while share holds the bottom plates on vss
CHARGE_ON = (18.5e-9, 19.5e-9)
CHARGE_BEFORE = 18.0e-9
CHARGE_AFTER = 20.5e-9
EDGE = 50e-12
RAMP_CLEARANCE = 3e-9

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CIRCUIT_FILES = {
    "driver": "circuit/driver.sp",
    "bootstrap": "circuit/bootstrap.sp",
    "sampler": "circuit/sampler.sp",
    "sampler_wells": "circuit/wells.sp",
}
# The core's held cubic term is about 1 uV at full scale. At reltol 1e-5 the core run reads
# its third harmonic at the solver's floor near -104 dBc, and the fit of the core swings from
# run to run, so the fit and the core run both use 1e-6 at tt, where the agreement row is
# judged. The other corners judge only imd3, which read 91.9 dBc at ss_cold at both 1e-5 and
# 1e-6, so they run at 1e-5 in a third of the time.
RELTOL = 1e-6
RELTOL_OFF_TT = 1e-5
PARALLEL_RUNS = 2
# a top gate above its tap node by more than this when the plates are grounded still conducts
OPEN_GATE_V = 0.3
CORE_BIN = 3
CORE_COUNT = 128
TONE_BINS = (36, 44)
TONE_COUNT = 400


class BenchError(Exception):
    pass



def reltol():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set")
    return RELTOL if corner == "tt" else RELTOL_OFF_TT

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def tap_widths():
    widths = {}
    for index, value in re.findall(r"tap(\d+)_width=([0-9.]+)(?=\s|$)",
                                   (ROOT / "circuit/taps.sp").read_text()):
        widths[int(index)] = float(value)
    if any(index not in widths for index in range(SIZES)):
        raise BenchError("circuit/taps.sp lacks a switch width of taps 0 to 7")
    return widths


# deck preparation

def kit_buffer(folder, header):
    # the kit's standard cells are not in the netlist of a command bench
    root = os.environ.get("PDK_ROOT")
    if not root:
        match = re.search(r"(\S+)/sky130A/libs\.tech/", Path(header).read_text())
        if not match:
            raise BenchError("PDK_ROOT is not set and the header names no kit path")
        root = match.group(1)
    kit = Path(root) / KIT_CELLS
    text = kit.read_text()
    match = re.search(r"^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends", text, re.M | re.S)
    if not match:
        raise BenchError(f"{kit} has no sky130_fd_sc_hd__buf_2")
    (folder / "buffer.sp").write_text(match.group(0) + "\n")


def circuit_includes(netlist):
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    lines = [f".include {ROOT / 'circuit/taps.sp'}"]
    for subckt, path in CIRCUIT_FILES.items():
        if subckt.lower() not in {name.lower() for name in defined}:
            lines.append(f".include {ROOT / path}")
    return "\n".join(lines)


def pwl(points):
    return " ".join(f"{time:.9e} {value:.9g}" for time, value in points)


def differential_input(time):
    if time < TRIANGLE_ZERO:
        return 0.0
    if time >= (DC_FIRST - 1) * PERIOD + LEVEL_CHANGE:
        index = int(np.floor((time - LEVEL_CHANGE) / PERIOD)) + 1 - DC_FIRST
        return LEVELS[min(index, len(LEVELS) - 1)]
    phase = ((time - TRIANGLE_START) / TRIANGLE_HALF) % 2.0
    span = 2 * FULL_SCALE
    return -FULL_SCALE + span * phase if phase < 1.0 else FULL_SCALE - span * (phase - 1.0)


def input_points():
    points = [(0.0, 0.0), (TRIANGLE_ZERO, 0.0)]
    corner = TRIANGLE_START + TRIANGLE_HALF
    stairs = (DC_FIRST - 1) * PERIOD + LEVEL_CHANGE
    while corner < stairs:
        points.append((corner, differential_input(corner)))
        corner += TRIANGLE_HALF
    points.append((stairs, differential_input(stairs - 1e-12)))
    for index, level in enumerate(LEVELS):
        change = (DC_FIRST + index - 1) * PERIOD + LEVEL_CHANGE
        if index:
            points.append((change, points[-1][1]))
        points.append((change + 100e-12, level))
    return points


def probe_points():
    points = [(0.0, 0.0)]

    def pulse(start, stop, height):
        points.extend([(start, 0.0), (start + EDGE, height), (stop, height), (stop + EDGE, 0.0)])

    base = CAP_PERIOD * PERIOD
    pulse(base + CHARGE_ON[0], base + CHARGE_ON[1], 2.0)
    for index in range(len(LEVELS)):
        base = (DC_FIRST + index) * PERIOD
        pulse(base + PROBE_ON[0], base + PROBE_ON[1], 1.0)
    return points


def gate_node(size, side):
    return f"xt{size}.xdut.gate{side}" if size == CORE_SIZE else f"g{size}{side}"


def fit_nodes(size):
    return ["vdd", f"s{size}"] + [f"{kind}{size}{side}" for side in model_fit.SIDES
                                  for kind in ("i", "t")] + [gate_node(size, side)
                                                             for side in model_fit.SIDES]


def write_fit_deck(folder, header, netlist):
    points = input_points()
    (folder / "stimulus.sp").write_text(
        f"vsp sp vss pwl({pwl((t, 0.9 + v / 2) for t, v in points)})\n"
        f"vsn sn vss pwl({pwl((t, 0.9 - v / 2) for t, v in points)})\n"
        f"vunit unit vss pwl({pwl(probe_points())})\n"
        f".include buffer.sp\n")
    template = (MODEL / "model_taps.sp").read_text()
    template = (template.replace("@HEADER@", header).replace("@NETLIST@", netlist)
                .replace("@INCLUDES@", circuit_includes(netlist))
                .replace("@RELTOL@", f"{reltol():g}")
                .replace("@STOP@", f"{STOP_PERIODS * PERIOD:.6e}"))
    for size in range(SIZES):
        (folder / f"fit_{size}.sp").write_text(fit_deck(template, size))


def fit_deck(template, size):
    # the template instantiates every size, one xt line each; a deck keeps its own size's line
    lines = template.splitlines()
    sizes = [int(match.group(1)) for match in map(re.compile(r"xt(\d+) ").match, lines) if match]
    if sorted(sizes) != list(range(SIZES)):
        raise BenchError(f"the fit deck must hold one xt line for each of sizes 0 to {SIZES - 1}")
    kept = [line for line in lines if not re.match(r"xt\d+ ", line) or line.startswith(f"xt{size} ")]
    deck = "\n".join(kept) + "\n"
    return (deck.replace("@DATA@", f"fit_{size}.dat")
            .replace("@NODES@", " ".join(f"v({node})" for node in fit_nodes(size))))


def write_core_deck(folder, header, netlist, source=ROOT / "bench/core.sp"):
    # The core bench's own deck at the fit's tolerance. The deck sets its own reltol, and a
    # later option overrides an earlier one, so this one goes in just before the control block.
    lines = Path(source).read_text().splitlines()
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(control) != 1:
        raise BenchError(f"{Path(source).name} must hold exactly one .control block")
    deck = ([lines[0], f".include {header}", f".include {netlist}", ".include buffer.sp"]
            + lines[1:control[0]] + [f".option reltol={reltol():g}"] + lines[control[0]:])
    (folder / "model_core.sp").write_text("\n".join(deck) + "\n")


# runs

def start(command, folder, log):
    handle = open(folder / log, "w")
    return subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT), handle


def finish(runs):
    failures = []
    for (process, handle), name in runs:
        status = process.wait()
        handle.close()
        if status != 0:
            failures.append(f"{name} exited with status {status}")
    if failures:
        raise BenchError("; ".join(failures))


def check_spice_log(path, done=None):
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.I) or "aborted" in line.lower():
            raise BenchError(f"{path.name}: {line.strip()}")
    if done and done not in text:
        raise BenchError(f"{path.name}: the run did not finish")
    return text


def run_spice(folder):
    # the core run first, as the longest
    decks = ["model_core.sp"] + [f"fit_{size}.sp" for size in reversed(range(SIZES))]

    def run(deck):
        with open(folder / Path(deck).with_suffix(".log"), "w") as handle:
            return subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT).returncode

    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        statuses = list(pool.map(run, decks))
    failures = [f"{deck} exited with status {status}"
                for deck, status in zip(decks, statuses) if status != 0]
    if failures:
        raise BenchError("; ".join(failures))
    for size in range(SIZES):
        check_spice_log(folder / f"fit_{size}.log", "fit run done")
    return check_spice_log(folder / "model_core.log")


def run_model(folder, params):
    sources = [str(ROOT / "model/channel_model.sv"), str(MODEL / "model_tb.sv")]
    runs = []
    for top in ("model_single_tb", "model_twotone_tb"):
        compiled = folder / f"{top}.vvp"
        subprocess.run(["iverilog", "-g2012", "-s", top, f"-P{top}.PARAMS=\"{params}\"",
                        "-o", str(compiled), *sources], check=True, capture_output=True, text=True)
        runs.append((start(["vvp", "-n", str(compiled)], folder, f"{top}.log"), top))
    finish(runs)
    texts = []
    for top in ("model_single_tb", "model_twotone_tb"):
        text = (folder / f"{top}.log").read_text(errors="replace")
        if re.search(r"fatal|error", text, re.I):
            raise BenchError(f"{top}.log reports an error")
        texts.append(text)
    return texts


# fitting

class Waves:
    def __init__(self, path):
        self.name = Path(path).name
        with open(path) as handle:
            self.names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[1] != len(self.names) or not np.all(np.isfinite(data)):
            raise BenchError(f"{self.name} is garbled")
        self.time = data[:, 0]
        if np.any(np.diff(self.time) <= 0.0) or self.time[-1] < (STOP_PERIODS - 0.2) * PERIOD:
            raise BenchError(f"{self.name} does not cover the run")
        self.data = data

    def trace(self, node):
        try:
            return self.data[:, self.names.index(f"v({node})")]
        except ValueError:
            raise BenchError(f"{self.name} lacks v({node})") from None

    def __call__(self, node):
        values = self.trace(node)
        return lambda when: np.interp(when, self.time, values)


# top switch against the bottom plates

def fit_reads():
    # each period that the fit reads, with its first read: the charge step, the ramp, the levels
    reads = [(CAP_PERIOD, CHARGE_BEFORE)]
    return reads + [(period, HELD_AT) for period in range(TRIANGLE_FIRST + 1, STOP_PERIODS)]


def grounding_instants(time, share, level, reads):
    # The plates are grounded where share first rises through level after the phase falls.
    # That must come before the period's first read, and share must stay up until the last.
    time = np.asarray(time, dtype=float)
    share = np.asarray(share, dtype=float)
    rising = np.nonzero((share[:-1] < level) & (share[1:] >= level))[0]
    instants = []
    for period, first in reads:
        base = period * PERIOD
        found = rising[(time[rising + 1] >= base + FALL) & (time[rising] <= base + first)]
        if found.size == 0:
            raise BenchError(f"period {period}: share does not rise through {level:.3f} V "
                             "between the phase's fall and the first read")
        index = found[0]
        fraction = (level - share[index]) / (share[index + 1] - share[index])
        instant = time[index] + fraction * (time[index + 1] - time[index])
        if instant > base + first:
            raise BenchError(f"period {period}: the plates are grounded after the first read")
        held = (time > time[index + 1]) & (time <= base + HELD_AT)
        if np.any(share[held] < level):
            raise BenchError(f"period {period}: share falls before the read")
        instants.append(instant)
    return np.array(instants)


def open_gate_v(time, share, gate, top, level, reads):
    # the largest top-gate voltage over the tap node where the plates are grounded
    instants = grounding_instants(time, share, level, reads)
    drive = np.interp(instants, time, gate) - np.interp(instants, time, top)
    worst = int(np.argmax(drive))
    return float(drive[worst]), reads[worst][0]


def check_fit_gates(waves):
    reads = fit_reads()
    worst = -np.inf
    failures = []
    for size in range(SIZES):
        level = 0.5 * float(np.mean(waves[size].trace("vdd")))
        for side in model_fit.SIDES:
            try:
                wave = waves[size]
                drive, period = open_gate_v(wave.time, wave.trace(f"s{size}"),
                                            wave.trace(gate_node(size, side)),
                                            wave.trace(f"t{size}{side}"), level, reads)
            except BenchError as error:
                raise BenchError(f"tap size {size} {side}: {error}") from None
            worst = max(worst, drive)
            if drive > OPEN_GATE_V:
                failures.append(f"size {size} {side} {drive:.3f} V in period {period}")
    if failures:
        raise BenchError("top gate above the tap node plus "
                         f"{OPEN_GATE_V} V where the plates are grounded: " + ", ".join(failures))
    return worst


def core_open_gate_v(text):
    try:
        value = measure.printed_figure(text, "open_gate_v")
    except ValueError as error:
        raise BenchError(f"core run: {error}") from None
    if value > OPEN_GATE_V:
        raise BenchError(f"core run: top gate {value:.3f} V above the tap node where the plates "
                         f"are grounded, more than {OPEN_GATE_V} V")
    return value


def fit_size(wave, size, probe_amps):
    result = {}
    dc = np.arange(len(LEVELS))
    dc_base = (DC_FIRST + dc) * PERIOD
    ramp = np.arange(TRIANGLE_FIRST + 1, DC_FIRST)
    nominal = ramp * PERIOD + FALL
    clear = np.array([((t - TRIANGLE_START) % TRIANGLE_HALF) >= RAMP_CLEARANCE for t in nominal])
    ramp, nominal = ramp[clear], nominal[clear]
    slope = np.array([differential_input(t + 1e-10) - differential_input(t - 1e-10)
                      for t in nominal]) / 2e-10
    ramp_level = np.array([differential_input(t) for t in nominal])

    for side, sign in (("p", 1.0), ("n", -1.0)):
        pin, top = wave(f"i{size}{side}"), wave(f"t{size}{side}")

        charge = probe_amps * 2.0 * (CHARGE_ON[1] - CHARGE_ON[0])
        base = CAP_PERIOD * PERIOD
        step = top(base + CHARGE_BEFORE) - top(base + CHARGE_AFTER)
        if not step > 0.0:
            raise BenchError(f"tap size {size} {side}: the charge step did not lower the tap")
        cap = charge / step

        levels = 0.9 + sign * LEVELS[dc] / 2
        hold = model_fit.fit_hold(levels, top(dc_base + HELD_AT))

        def drop(when):
            return pin(dc_base + when) - top(dc_base + when)
        rate = (drop(PROBE_AT) - drop(PROBE_AT - RATE_SPAN)) / RATE_SPAN
        conductance = model_fit.switch_conductance(probe_amps, cap,
                                                   drop(PROBE_AT) - drop(PROBE_BEFORE), rate)
        switch = model_fit.fit_conductance(0.5 * (pin(dc_base + PROBE_AT) + top(dc_base + PROBE_AT)),
                                           conductance)

        # ramp samples where the fitted switch is open carry no sampling delay
        ramp_u = 0.9 + sign * ramp_level / 2
        closed = model_fit.conductance_at(switch, ramp_u) > 0.0
        lag = (SOURCE_OHM + 1.0 / model_fit.conductance_at(switch, ramp_u[closed])) * cap
        delay = model_fit.fit_delay(ramp_u[closed], sign * slope[closed] / 2,
                                    top(ramp[closed] * PERIOD + HELD_AT), hold, lag)

        result[side] = {"c": cap, **switch, **hold, **delay}
    return result


def fit(waves):
    widths = tap_widths()
    sizes = {}
    for size in range(SIZES):
        probe = PROBE_PER_UM * (4.0 if size == CORE_SIZE else widths[size])
        sizes[size] = fit_size(waves[size], size, probe)
    taps = {}
    for index in range(model_fit.TAP_COUNT):
        size = min(index, model_fit.TAP_COUNT - 1 - index)
        for side in model_fit.SIDES:
            taps[index, side] = sizes[size][side]
    scalars = {"vcm": 0.9, "rsource": SOURCE_OHM, "cadc": model_fit.CFIR_F,
               "cout": measure.OUTPUT_PARASITIC_F}
    return scalars, taps, sizes


def main():
    argparse.ArgumentParser(description="Model bench: fits the channel model to block runs at "
                            "the corner, then prints its IMD3 and the single-tap SFDR of model "
                            "and core.").parse_args()
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    kit_buffer(folder, header)
    write_fit_deck(folder, header, netlist)
    write_core_deck(folder, header, netlist)
    core_text = run_spice(folder)
    core_gate = core_open_gate_v(core_text)
    core_samples = measure.read_indexed(core_text, "sample", CORE_COUNT)
    sfdr_core = measure.sfdr_db(core_samples, CORE_BIN)

    waves = [Waves(folder / f"fit_{size}.dat") for size in range(SIZES)]
    fit_gate = check_fit_gates(waves)
    print(f"# top gate over the tap node where the plates are grounded: fit taps {fit_gate:.3f} V "
          f"at most, core {core_gate:.3f} V")
    scalars, taps, sizes = fit(waves)
    params = folder / "model_params.txt"
    model_fit.write_params(params, scalars, taps)
    for size in range(SIZES):
        (folder / f"fit_{size}.dat").unlink()
    for size, sides in sizes.items():
        row = sides["p"]
        print(f"# size {size}: c {row['c'] * 1e15:.2f} fF, gon {row['g0'] * 1e3:.3f} mS, "
              f"p1 {row['p1']:.3e} p2 {row['p2']:.3e} p3 {row['p3']:.3e}, "
              f"t0 {row['t0'] * 1e12:.1f} ps t2 {row['t2'] * 1e12:.2f} ps/V2")

    spice_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    single_text, twotone_text = run_model(folder, params)
    model_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - spice_seconds
    print(f"# cpu: {spice_seconds:.0f} s ngspice, {model_seconds:.0f} s Icarus")
    sfdr_single = measure.sfdr_db(measure.read_indexed(single_text, "sample", CORE_COUNT),
                                  CORE_BIN)
    imd3 = model_fit.imd3_dbc(measure.read_indexed(twotone_text, "sample", TONE_COUNT),
                              *TONE_BINS)

    print(f"imd3_dbc = {imd3:.3f}")
    print(f"sfdr_single_db = {sfdr_single:.3f}")
    print(f"sfdr_core_db = {sfdr_core:.3f}")
    print(f"sfdr_agreement_db = {abs(sfdr_single - sfdr_core):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, subprocess.CalledProcessError) as error:
        detail = getattr(error, "stderr", None)
        sys.exit(f"model: {error}" + (f"\n{detail}" if detail else ""))
