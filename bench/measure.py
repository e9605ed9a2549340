import math
import os
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

TAP_CAPS_FF = (19.2, 44.8, 80.8, 124.0, 168.0, 207.2, 233.6, 243.2,
               233.6, 207.2, 168.0, 124.0, 80.8, 44.8, 19.2)
TAP_WIDTHS_UM = (0.42, 0.74, 1.33, 2.04, 2.76, 3.41, 3.84, 4.0,
                 3.84, 3.41, 2.76, 2.04, 1.33, 0.74, 0.42)
CORE_TAP = 7
CLOCK_PERIOD_S = 25e-9
TAP_COUNT = len(TAP_CAPS_FF)
FRAME_COUNT = TAP_COUNT + 1

PASSBAND_HZ = 1e6
STOPBAND_HZ = (9e6, 11e6)
STOPBAND_POINTS = 2001

# exactly -3.000 dB, not half power, so the ideal set lands on 1.7217 MHz
CORNER_RATIO = 10.0 ** (-3.0 / 20.0)

PAIRS = ("dg", "ds", "db", "gs", "gb", "sb")
BOOST_MARGIN_V = 0.05


# signoff run folder

def run_text(name="run.log"):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    path = Path(folder) / name
    if not path.is_file():
        raise ValueError(f"{path} not found")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{path} is empty")
    return text


def printed_figure(text, name):
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise ValueError(f"{len(values)} {name} lines, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"garbled {name} {values[0]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def read_indexed(text, keyword, count):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != keyword:
            continue
        if len(fields) != 3:
            raise ValueError(f"line {number}: garbled {keyword} line: {line.strip()!r}")
        try:
            index = int(fields[1])
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"line {number}: garbled {keyword} line: {line.strip()!r}") from None
        if not 0 <= index < count:
            raise ValueError(f"line {number}: {keyword} {index} is outside 0..{count - 1}")
        if index in values:
            raise ValueError(f"line {number}: {keyword} {index} appears twice")
        if not math.isfinite(value):
            raise ValueError(f"line {number}: {keyword} {index} is {value}")
        values[index] = value
    missing = [index for index in range(count) if index not in values]
    if missing:
        shown = " ".join(str(index) for index in missing[:8])
        raise ValueError(f"{len(missing)} of {count} {keyword} lines missing (first: {shown})")
    return np.array([values[index] for index in range(count)])


# spectrum

def sfdr_db(samples, fundamental_bin):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1:
        raise ValueError("record must be one-dimensional")
    n = x.size
    if n < 8:
        raise ValueError(f"record has {n} samples, at least 8 are needed")
    if n & (n - 1):
        raise ValueError(f"record length {n} is not a power of two")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds a non-finite sample")
    if int(fundamental_bin) != fundamental_bin or not 1 <= fundamental_bin < n // 2:
        raise ValueError(f"fundamental bin {fundamental_bin} is outside 1..{n // 2 - 1}")
    fundamental_bin = int(fundamental_bin)

    # one-sided power, the nyquist bin holds a single real term and is not doubled
    spectrum = np.abs(np.fft.rfft(x)) ** 2
    spectrum[1:n // 2] *= 2.0
    power = spectrum[1:]
    fundamental = power[fundamental_bin - 1]
    spurs = np.delete(power, fundamental_bin - 1)
    largest_spur = spurs.max()

    if not fundamental > largest_spur:
        raise ValueError(f"bin {fundamental_bin} is not the largest bin of the record")
    if largest_spur <= 0.0:
        raise ValueError("record has no spur above zero")
    return 10.0 * math.log10(fundamental / largest_spur)


# fir response

def fir_response(weights, times_s, freqs_hz):
    w = np.asarray(weights, dtype=float)
    t = np.asarray(times_s, dtype=float)
    f = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    if w.ndim != 1 or w.shape != t.shape or w.size == 0:
        raise ValueError("weights and tap times must be equal-length vectors")
    if not (np.all(np.isfinite(w)) and np.all(np.isfinite(t)) and np.all(np.isfinite(f))):
        raise ValueError("weights, tap times and frequencies must be finite")
    return np.exp(-2j * np.pi * np.outer(f, t)) @ w


def attenuation_db(weights, times_s):
    passband = abs(fir_response(weights, times_s, PASSBAND_HZ)[0])
    stopband = np.abs(fir_response(weights, times_s, np.linspace(*STOPBAND_HZ, STOPBAND_POINTS)))
    if passband == 0.0 or stopband.max() == 0.0:
        raise ValueError("response is zero at 1 MHz or over the whole stopband")
    return 20.0 * math.log10(passband / stopband.max())


def bandwidth_hz(weights, times_s, points=4001):
    t = np.asarray(times_s, dtype=float)
    spacing = np.diff(np.sort(t))
    if t.size < 2 or np.median(spacing) <= 0.0:
        raise ValueError("tap times must be distinct")
    dc = abs(fir_response(weights, t, 0.0)[0])
    if dc == 0.0:
        raise ValueError("response is zero at DC")

    def excess(f):
        return abs(fir_response(weights, t, f)[0]) / dc - CORNER_RATIO

    # the first crossing on the grid comes before the first null
    grid = np.linspace(0.0, 0.5 / np.median(spacing), points)
    level = np.abs(fir_response(weights, t, grid)) / dc - CORNER_RATIO
    below = np.nonzero(level <= 0.0)[0]
    if below.size == 0:
        raise ValueError("response never falls 3 dB below DC")
    low, high = grid[below[0] - 1], grid[below[0]]

    while high - low > 1e-3:
        middle = 0.5 * (low + high)
        if excess(middle) > 0.0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def ideal_times_s():
    return np.arange(TAP_COUNT) * CLOCK_PERIOD_S


def ideal_bandwidth_hz():
    return bandwidth_hz(TAP_CAPS_FF, ideal_times_s())


def bw_error_pct(weights, times_s):
    return 100.0 * (bandwidth_hz(weights, times_s) / ideal_bandwidth_hz() - 1.0)


# tap weights from the response bench

def weights_from_frames(outputs, step):
    out = np.asarray(outputs, dtype=float)
    if out.shape != (FRAME_COUNT,):
        raise ValueError(f"expected {FRAME_COUNT} frame outputs, got {out.size}")
    if not np.all(np.isfinite(out)):
        raise ValueError("a frame output is not finite")
    if not math.isfinite(step) or step == 0.0:
        raise ValueError(f"step must be finite and nonzero, got {step}")
    return (out[:TAP_COUNT] - out[TAP_COUNT]) / step


# sampling instants from the response bench

# tap-node wiring and bottom-plate parasitic per 243.2 fF of tap, as estimated in the tap
# table (core_wire, core_bottom), and the junctions per um of switch from a charge-step run at tt
TOP_WIRE_FF = 9.0
BOTTOM_WIRE_FF = 8.5
TOP_JUNCTION_FF_PER_UM = 2.05
BOTTOM_JUNCTION_FF_PER_UM = 3.9
# tap 7 is the core schematic: the channel puts the drawn top plate (fringe and wire) on its
# tap node, and its bottom plate carries no estimate; junctions from the same charge-step run
CORE_TOP_WIRE_FF = 19.5
CORE_TOP_JUNCTION_FF = 8.25
CORE_BOTTOM_FF = 15.6

# a top gate above its input by more than this at a step edge still conducts
GATE_LIMIT_V = 0.5
# the deck prints -100 V where no time point lies within a step edge
GATE_FLOOR_V = -10.0


def tap_parasitics_ff():
    # the tap table's Ci holds the tap-node wiring, which is not across the plates
    plates, top, bottom = [], [], []
    for tap, (cap, width) in enumerate(zip(TAP_CAPS_FF, TAP_WIDTHS_UM)):
        if tap == CORE_TAP:
            wire = CORE_TOP_WIRE_FF
            top.append(wire + CORE_TOP_JUNCTION_FF)
            bottom.append(CORE_BOTTOM_FF)
        else:
            ratio = cap / TAP_CAPS_FF[CORE_TAP]
            wire = TOP_WIRE_FF * ratio
            top.append(wire + TOP_JUNCTION_FF_PER_UM * width)
            bottom.append(BOTTOM_WIRE_FF * ratio + BOTTOM_JUNCTION_FF_PER_UM * width)
        plates.append(cap - wire)
    return np.array(plates), np.array(top), np.array(bottom)


def late_fraction(cap, top, bottom):
    # beta: the part of the shared charge that the top node takes when its switch opens
    c, ctp, cbp = (np.asarray(value, dtype=float) for value in (cap, top, bottom))
    if not (np.all(np.isfinite(c)) and np.all(np.isfinite(ctp)) and np.all(np.isfinite(cbp))):
        raise ValueError("capacitances must be finite")
    if np.any(c <= 0.0) or np.any(ctp < 0.0) or np.any(cbp < 0.0):
        raise ValueError("tap capacitance must be positive and parasitics not negative")
    return (ctp + c * cbp / (c + cbp)) / (c + ctp)


def tap_late_fractions():
    return late_fraction(*tap_parasitics_ff())


def effective_instants(bottom_s, top_s, fractions):
    b, t, k = (np.asarray(value, dtype=float) for value in (bottom_s, top_s, fractions))
    if b.ndim != 1 or b.size == 0 or b.shape != t.shape or b.shape != k.shape:
        raise ValueError("bottom and top openings and fractions must be equal-length vectors")
    if not (np.all(np.isfinite(b)) and np.all(np.isfinite(t)) and np.all(np.isfinite(k))):
        raise ValueError("openings and fractions must be finite")
    early = np.nonzero(t < b)[0]
    if early.size:
        tap = early[0]
        raise ValueError(f"tap {tap}: top switch opens {(b[tap] - t[tap]) * 1e12:.0f} ps "
                         "before its bottom plate")
    return b + k * (t - b)


def read_instants(text):
    bottom = read_indexed(text, "bottom", TAP_COUNT)
    top = read_indexed(text, "top", TAP_COUNT)
    return bottom, top, effective_instants(bottom, top, tap_late_fractions())


class Spread(NamedTuple):
    rms_s: float
    max_s: float
    tap: int


def instant_spread(instants_s):
    t = np.asarray(instants_s, dtype=float)
    if t.shape != (TAP_COUNT,) or not np.all(np.isfinite(t)):
        raise ValueError(f"expected {TAP_COUNT} finite instants")
    error = t - ideal_times_s()
    deviation = error - error.mean()
    tap = int(np.argmax(np.abs(deviation)))
    return Spread(float(np.sqrt(np.mean(deviation ** 2))), float(abs(deviation[tap])), tap)


def longest_open_delay(bottom_s, top_s):
    b, t = np.asarray(bottom_s, dtype=float), np.asarray(top_s, dtype=float)
    if b.ndim != 1 or b.size == 0 or b.shape != t.shape:
        raise ValueError("bottom and top openings must be equal-length vectors")
    delay = t - b
    if not np.all(np.isfinite(delay)):
        raise ValueError("openings must be finite")
    tap = int(np.argmax(delay))
    return float(delay[tap]), tap


def read_step_gates(text):
    # stepgate TAP SIDE VOLTS, the highest top gate over its input at any step edge
    gates = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "stepgate":
            continue
        garbled = f"line {number}: garbled stepgate line: {line.strip()!r}"
        if len(fields) != 4 or fields[2] not in ("p", "n"):
            raise ValueError(garbled)
        try:
            tap, volts = int(fields[1]), float(fields[3])
        except ValueError:
            raise ValueError(garbled) from None
        if not 0 <= tap < TAP_COUNT or not math.isfinite(volts):
            raise ValueError(garbled)
        if volts < GATE_FLOOR_V:
            raise ValueError(f"line {number}: tap {tap} {fields[2]}: no time point at a step edge")
        if (tap, fields[2]) in gates:
            raise ValueError(f"line {number}: tap {tap} {fields[2]} appears twice")
        gates[tap, fields[2]] = volts
    missing = [f"{tap}{side}" for side in "pn" for tap in range(TAP_COUNT) if (tap, side) not in gates]
    if missing:
        raise ValueError(f"{len(missing)} of {2 * TAP_COUNT} stepgate lines missing (first: "
                         + " ".join(missing[:8]) + ")")
    return gates


def raised_gates(gates, limit=GATE_LIMIT_V):
    raised = [(volts, tap, side) for (tap, side), volts in gates.items() if volts > limit]
    return sorted(raised, reverse=True)


# terminal stress

class StressRecord(NamedTuple):
    device: str
    pair: str
    volts: float
    top_volts: float


class StressPeak(NamedTuple):
    volts: float
    device: str
    pair: str


class StressSummary(NamedTuple):
    overall: StressPeak
    boosted: StressPeak | None
    rail: StressPeak | None
    boosted_devices: tuple
    rail_devices: tuple


def read_stress(text):
    # stress DEVICE dg V ds V db V gs V gb V sb V top_d V top_g V top_s V top_b V
    labels = PAIRS + ("top_d", "top_g", "top_s", "top_b")
    records = []
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "stress":
            continue
        garbled = f"line {number}: garbled stress line: {line.strip()!r}"
        if len(fields) != 2 + 2 * len(labels) or tuple(fields[2::2]) != labels:
            raise ValueError(garbled)
        try:
            values = [float(field) for field in fields[3::2]]
        except ValueError:
            raise ValueError(garbled) from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(garbled)
        device = fields[1]
        if device in seen:
            raise ValueError(f"line {number}: device {device} appears twice")
        seen.add(device)
        top = max(values[len(PAIRS):])
        records.extend(StressRecord(device, pair, volts, top)
                       for pair, volts in zip(PAIRS, values))
    if not records:
        raise ValueError("no stress line found")
    return records


def worst_stress(records, vdd):
    if not math.isfinite(vdd) or vdd <= 0.0:
        raise ValueError(f"vdd must be a positive number, got {vdd}")
    tops = {}
    pairs = {}
    for record in records:
        device, pair, volts, top = StressRecord(*record)
        if pair not in PAIRS:
            raise ValueError(f"{device}: unknown terminal pair {pair!r}")
        if not (math.isfinite(volts) and math.isfinite(top)):
            raise ValueError(f"{device} {pair}: value is not finite")
        if tops.setdefault(device, top) != top:
            raise ValueError(f"{device}: records disagree on the top terminal voltage")
        if pair in pairs.setdefault(device, set()):
            raise ValueError(f"{device} {pair}: pair appears twice")
        pairs[device].add(pair)
    if not tops:
        raise ValueError("no stress records")
    for device, seen in pairs.items():
        if len(seen) != len(PAIRS):
            raise ValueError(f"{device}: pairs missing: {sorted(set(PAIRS) - seen)}")

    boosted = {device for device, top in tops.items() if top > vdd + BOOST_MARGIN_V}

    def peak(chosen):
        best = None
        for record in records:
            device, pair, volts, _ = record
            if device in chosen and (best is None or volts > best.volts):
                best = StressPeak(volts, device, pair)
        return best

    return StressSummary(
        overall=peak(tops.keys()),
        boosted=peak(boosted),
        rail=peak(tops.keys() - boosted),
        boosted_devices=tuple(sorted(boosted)),
        rail_devices=tuple(sorted(tops.keys() - boosted)),
    )


# sampled noise

BOLTZMANN = 1.380649e-23
ADC_CAP_F = 1998.4e-15
# output node: 20 fF wire, the output switches' source junctions and the reset switch
OUTPUT_PARASITIC_F = 55e-15
TOTAL_CAP_F = sum(TAP_CAPS_FF) * 1e-15 + ADC_CAP_F + OUTPUT_PARASITIC_F
GATE_MARGIN_V = 0.1
KTC_RANGE = (0.5, 2.0)
NOISE_STATES = tuple(f"tap{index}" for index in range(8)) + ("share", "reset")


def env_number(name):
    text = os.environ.get(name, "")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a number: {text!r}")
    return value


def read_noise(text):
    # noise STATE VRMS CAP
    states = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "noise":
            continue
        garbled = f"line {number}: garbled noise line: {line.strip()!r}"
        if len(fields) != 4 or fields[1] not in NOISE_STATES:
            raise ValueError(garbled)
        try:
            vrms, cap = float(fields[2]), float(fields[3])
        except ValueError:
            raise ValueError(garbled) from None
        if not (math.isfinite(vrms) and math.isfinite(cap)) or vrms <= 0.0 or cap < 0.0:
            raise ValueError(garbled)
        if fields[1] in states:
            raise ValueError(f"line {number}: state {fields[1]} appears twice")
        states[fields[1]] = (vrms, cap)
    missing = [name for name in NOISE_STATES if name not in states]
    if missing:
        raise ValueError("noise states missing: " + " ".join(missing))
    return states


def read_gates(text):
    # vgs SWITCH VGS BOOST
    gates = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "vgs":
            continue
        garbled = f"line {number}: garbled vgs line: {line.strip()!r}"
        if len(fields) != 4:
            raise ValueError(garbled)
        try:
            vgs, boost = float(fields[2]), float(fields[3])
        except ValueError:
            raise ValueError(garbled) from None
        if not (math.isfinite(vgs) and math.isfinite(boost)):
            raise ValueError(garbled)
        gates.append((fields[1], vgs, boost))
    if not gates:
        raise ValueError("no vgs line found")
    return gates


def weak_gates(gates):
    return [name for name, vgs, boost in gates if vgs < boost - GATE_MARGIN_V]


def ktc_ratios(states, temp_c):
    # differential kT/C of a tracking tap is 2kT/C
    kt = BOLTZMANN * (temp_c + 273.15)
    ratios = []
    for name in NOISE_STATES[:8]:
        vrms, cap = states[name]
        if cap <= 0.0:
            raise ValueError(f"state {name} has no capacitance")
        ratio = vrms ** 2 / (2.0 * kt / cap)
        if not KTC_RANGE[0] <= ratio <= KTC_RANGE[1]:
            raise ValueError(f"state {name}: noise is {ratio:.3f} times kT/C")
        ratios.append((name, ratio))
    return ratios


def output_noise_vrms(states):
    # each tap is sampled once and shared with weight Ci/Ctot, taps 0 to 6 twice over;
    # the reset charge on the output pair reaches the result through the share
    power = 0.0
    for index in range(8):
        vrms, _ = states[f"tap{index}"]
        copies = 1 if index == 7 else 2
        weight = TAP_CAPS_FF[index] * 1e-15 / TOTAL_CAP_F
        power += copies * (weight * vrms) ** 2
    power += states["share"][0] ** 2
    reset_weight = (ADC_CAP_F + OUTPUT_PARASITIC_F) / TOTAL_CAP_F
    power += (reset_weight * states["reset"][0]) ** 2
    return math.sqrt(power)
