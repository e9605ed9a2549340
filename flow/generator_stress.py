import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402

CELLS_INCLUDE = ".include $ROOT/bench/phase_gen_cells.sp"
TOLERANCES = ".option reltol=1e-4 chgtol=1e-16"
PROBE = re.compile(r"let stress_(\d+)_(\w\w) = vecmax\(abs\((.*)\)\)$")
NODE = re.compile(r'v\("?([^")]+)"?\)')
POWER = ("total_uw", "generator_uw", "channel_uw", "phase_errors")
PROGRESS = re.compile(r"^progress (\S+) s$", re.MULTILINE)
PROGRESS_NS = 50
SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class StressError(Exception):
    pass


def seconds(text):
    match = re.fullmatch(r"(\d+(?:\.\d*)?(?:e[-+]?\d+)?)([munpf]?)s?", text.lower())
    if not match:
        raise StressError(f"bench/power.sp: cannot read the time {text!r}")
    return float(match[1]) * SUFFIXES[match[2]]


def progress_lines(line):
    """The tran line between stops every PROGRESS_NS, each of which prints the time reached."""
    stop = seconds(line.split()[2])
    marks = range(PROGRESS_NS, round(stop * 1e9), PROGRESS_NS)
    return ([f"stop when time = {mark}n" for mark in marks]
            + [line, "let reached = time[length(time)-1]", f"while reached < {stop * 0.999:g}",
               '  echo "progress $&reached s"', "  resume", "  let reached = time[length(time)-1]", "end",
               'echo "progress $&reached s"'])


def compose_deck(work, netlist):
    lines = (ROOT / "bench/power.sp").read_text().splitlines()
    if lines.count(CELLS_INCLUDE) != 1 or sum(line.startswith("tran ") for line in lines) != 1:
        raise StressError("bench/power.sp no longer has one generator include and one tran line")

    deck = []
    for line in lines:
        if line == CELLS_INCLUDE:
            deck.append(f".include {netlist.resolve()}")
        elif line.startswith("tran "):
            # signoff's start-up file sets norefvalue, which unset does not clear, so the run pauses
            # every 50 ns to print how far it has got; the stops leave the time steps unchanged
            deck += [f".include {(work / 'save.ctl').resolve()}", *progress_lines(line),
                     f".include {(work / 'probes.ctl').resolve()}"]
        elif line == ".option klu":
            # at the default tolerances the trapezoidal rule swings on the cells' 1 fF nodes
            deck += [line, TOLERANCES]
        else:
            deck.append(line)
    if TOLERANCES not in deck:
        raise StressError("bench/power.sp no longer has its .option klu line")
    path = work / "power.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def compose_config(work, deck, minutes):
    config = (ROOT / "signoff/channel.toml").read_text().splitlines()
    blocks = [index for index, line in enumerate(config) if line.startswith("[")] + [len(config)]
    for start, end in zip(blocks, blocks[1:]):
        if config[start] == "[[bench]]" and 'name = "power"' in config[start:end]:
            block = [line for line in config[start:end]
                     if not line.startswith(("deck =", "minutes =")) and line]
            block += [f'deck = "{deck.resolve().relative_to(ROOT)}"', f"minutes = {minutes}", ""]
            config[start:end] = block
            break
    else:
        raise StressError("signoff/channel.toml has no power bench")

    path = work / "channel.toml"
    path.write_text("\n".join(config) + "\n")
    benches = {bench["name"]: bench for bench in tomllib.loads(path.read_text())["bench"]}
    if benches["power"]["deck"] != str(deck.resolve().relative_to(ROOT)):
        raise StressError(f"{path}: the power bench does not point at {deck}")
    return path


def probe_nodes(path):
    """Node pair of every probed terminal pair, by device path."""
    pairs = {}
    devices = []
    for line in Path(path).read_text().splitlines():
        match = PROBE.match(line)
        if match:
            number, pair, difference = match.groups()
            nodes = NODE.findall(difference)
            pairs[(int(number), pair)] = tuple(nodes) + ("0",) * (2 - len(nodes))
        elif line.startswith('echo "stress '):
            devices.append(line.split()[2])
    return {(device, pair): nodes for (number, pair), nodes in pairs.items()
            for device in [devices[number - 1]]}


def inner(device, node):
    return node.startswith(device.rsplit(".", 1)[0] + ".")


def worst(records, label):
    if not records:
        raise StressError(f"no {label} transistor in the run")
    return max(records, key=lambda record: record.volts)


def report(run_log, probes, limit):
    text = Path(run_log).read_text(errors="replace")
    reached = PROGRESS.findall(text)
    print(f"simulated_to_ns = {float(reached[-1]) * 1e9:.1f}" if reached else "simulated_to_ns = missing")
    records = measure.read_stress(text)
    nodes = probe_nodes(probes)

    generator = [record for record in records if record.device.startswith("xgen.")]
    clock = [record for record in records if record.device.startswith("xclkbuf.")]
    drivers = [record for record in records
               if any(part.startswith("xdrv") for part in record.device.split("."))]
    pins = [record for record in generator
            if not any(inner(record.device, node) for node in nodes.get((record.device, record.pair), ()))]
    inside = [record for record in generator if record not in pins]

    def over(chosen):
        return len({record.device for record in chosen if record.volts > limit})

    def line(name, record):
        pair = nodes.get((record.device, record.pair), ("?", "?"))
        print(f"{name} = {record.volts:.4f}")
        print(f"  {record.device} {record.pair} ({pair[0]} to {pair[1]})")

    print(f"generator transistors: {len({record.device for record in generator})}, "
          f"clock buffer: {len({record.device for record in clock})}")
    line("vmax_generator_v", worst(generator, "generator"))
    line("vmax_generator_pins_v", worst(pins, "generator"))
    line("vmax_generator_inner_v", worst(inside, "generator"))
    line("vmax_clock_buffer_v", worst(clock, "clock buffer"))
    line("vmax_drivers_v", worst(drivers, "driver"))
    line("vmax_deck_v", worst(records, "deck"))
    print(f"generator_over_limit = {over(generator)}")
    print(f"generator_clock_over_limit = {over(generator + clock)}")

    for name in POWER:
        match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
        print(f"{name} = {match.group(1) if match else 'missing'}")


def main():
    parser = argparse.ArgumentParser(description="power deck at ff_hot on the generator's routed wiring")
    commands = parser.add_subparsers(dest="command", required=True)
    compose = commands.add_parser("compose", help="deck and configuration for signoff sim")
    compose.add_argument("--work", type=Path, required=True)
    compose.add_argument("--netlist", type=Path, required=True, help="generator with its extracted wiring")
    compose.add_argument("--minutes", type=int, default=240)
    summary = commands.add_parser("report", help="generator stress from the run's log")
    summary.add_argument("run_log", type=Path)
    summary.add_argument("--probes", type=Path, required=True)
    summary.add_argument("--limit", type=float, default=1.98)
    args = parser.parse_args()

    if args.command == "compose":
        if ROOT / "build" not in args.work.resolve().parents:
            raise StressError("the work folder must be under build/")
        args.work.mkdir(parents=True, exist_ok=True)
        deck = compose_deck(args.work, args.netlist)
        print(compose_config(args.work, deck, args.minutes))
    else:
        report(args.run_log, args.probes, args.limit)


if __name__ == "__main__":
    try:
        main()
    except (StressError, ValueError, OSError, KeyError) as error:
        sys.exit(f"generator_stress: {error}")
