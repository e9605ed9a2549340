import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_NETLIST = KIT / "spice/sky130_fd_sc_hd.spice"
PORTS = ["clk", "rst_n", "slot0", "slot1", "sync"] + [f"ph{phase}" for phase in range(16)]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class CellsError(Exception):
    pass


class Wiring:
    def __init__(self):
        self.capacitance = {}
        self.resistance = {}


def synthesize(json_path, routed=None):
    if routed:
        commands = [
            f"read_liberty -lib {LIBERTY}",
            f"read_verilog {routed}",
            "hierarchy -top phase_gen",
            f"write_json {json_path}",
        ]
    else:
        commands = [
            f"read_slang {ROOT / 'rtl/phase_gen.sv'} --top phase_gen",
            "synth -top phase_gen -flatten",
            f"dfflibmap -liberty {LIBERTY}",
            f"abc -liberty {LIBERTY} -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*",
            "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
            "opt_clean -purge",
            f"write_json {json_path}",
        ]
    result = subprocess.run(["yosys", "-q", "-p", "; ".join(commands)], capture_output=True, text=True)
    if result.returncode != 0:
        raise CellsError(f"yosys failed:\n{result.stdout}{result.stderr}")


def kit_ports(text):
    ports = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE | re.IGNORECASE):
        ports[match.group(1)] = match.group(2).split()
    return ports


def net_names(module):
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names[bit] = name if len(port["bits"]) == 1 else f"{name}{index}"
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                clean = re.sub(r"[^A-Za-z0-9_]", "_", name)
                names[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{index}"

    # nets that synthesis made get their bit number
    for cell in module["cells"].values():
        for bits in cell["connections"].values():
            for bit in bits:
                if isinstance(bit, int) and bit not in names:
                    names[bit] = f"n{bit}"
    return names


def bit_keys(module):
    """Every name a net bit goes by in the routed Verilog, as the SPEF spells it unescaped."""
    keys = {}
    for table in (module["ports"], module["netnames"]):
        for name, net in table.items():
            offset = net.get("offset", 0)
            bits = net["bits"]
            for index, bit in enumerate(bits):
                if not isinstance(bit, int):
                    continue
                if len(bits) == 1:
                    keys[name] = bit
                else:
                    position = offset + (len(bits) - 1 - index if net.get("upto") else index)
                    keys[f"{name}[{position}]"] = bit
    return keys


def read_spef(path):
    """Total capacitance in fF and summed segment resistance in ohm of every net in a SPEF file."""
    capacitance_units = {"FF": 1.0, "PF": 1e3, "NF": 1e6}
    resistance_units = {"OHM": 1.0, "KOHM": 1e3}
    capacitance_scale = None
    resistance_scale = 1.0
    name_map = {}
    wiring = Wiring()
    net = section = None
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        fields = raw.split("//", 1)[0].split()
        if not fields:
            continue
        word = fields[0]
        where = f"{path}:{number}"
        try:
            if word == "*C_UNIT":
                capacitance_scale = float(fields[1]) * capacitance_units[fields[2].upper()]
            elif word == "*R_UNIT":
                resistance_scale = float(fields[1]) * resistance_units[fields[2].upper()]
            elif word == "*NAME_MAP":
                section = "names"
            elif word in ("*R_NET", "*D_PNET", "*R_PNET"):
                raise CellsError(f"{where}: {word} is not read, only *D_NET")
            elif word == "*D_NET":
                if capacitance_scale is None:
                    raise CellsError(f"{where}: *D_NET before *C_UNIT")
                name = fields[1]
                if name.startswith("*") and name not in name_map:
                    raise CellsError(f"{where}: {name} is not in the name map")
                net = name_map.get(name, name).replace("\\", "")
                if net in wiring.capacitance:
                    raise CellsError(f"{where}: net {net} appears twice")
                wiring.capacitance[net] = float(fields[2]) * capacitance_scale
                wiring.resistance[net] = 0.0
                section = None
            elif word == "*RES":
                section = "res"
            elif word == "*END":
                net = section = None
            elif word.startswith("*") and not word[1:].isdigit():
                section = None
            elif section == "names" and len(fields) == 2:
                name_map[word] = fields[1]
            elif section == "res" and net is not None:
                wiring.resistance[net] += float(fields[3]) * resistance_scale
        except (IndexError, ValueError, KeyError):
            raise CellsError(f"{where}: cannot read {raw.strip()!r}") from None
    if not wiring.capacitance:
        raise CellsError(f"{path}: no *D_NET found")
    return wiring


def spice_netlist(design, kit, wiring=None):
    """Subcircuit phase_gen from a yosys JSON netlist mapped to kit cells."""
    module = design["modules"].get("phase_gen")
    if module is None:
        raise CellsError("no module phase_gen in the netlist")
    names = net_names(module)
    ports = {names[bit] for port in module["ports"].values() for bit in port["bits"]}
    if ports != set(PORTS):
        raise CellsError(f"phase_gen has ports {sorted(ports)}, expected {PORTS}")

    # the decks connect by position, so the order is fixed whatever the netlist's
    lines = [f".subckt phase_gen {' '.join(PORTS)} vdd vss"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        if cell["type"] not in kit:
            raise CellsError(f"cell {name} is a {cell['type']}, which the kit does not have")
        nodes = []
        for pin in kit[cell["type"]]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                if not isinstance(bit, int):
                    raise CellsError(f"pin {pin} of {name} is tied to a constant")
                nodes.append(names[bit])
            else:
                nodes.append(f"open_{index}_{pin.lower()}")
        lines.append(f"x{index} {' '.join(nodes)} {cell['type']}")

    # routed wiring
    if wiring is not None:
        keys = bit_keys(module)
        missing = sorted(net for net in wiring.capacitance if net not in keys)
        if missing:
            raise CellsError(f"{len(missing)} SPEF nets are not in the netlist (first: {missing[0]})")
        wired = {keys[net] for net in wiring.capacitance}
        connected = {bit for cell in module["cells"].values() for bits in cell["connections"].values()
                     for bit in bits if isinstance(bit, int)}
        bare = sorted(names[bit] for bit in connected - wired)
        if bare:
            raise CellsError(f"{len(bare)} netlist nets have no SPEF entry (first: {bare[0]})")

        # each net's total, coupling included, goes to vss as one capacitor: every driver carries at
        # least its routed load, while the series resistance and a neighbour's coupled kick are left out
        for index, (net, femtofarads) in enumerate(sorted(wiring.capacitance.items())):
            lines.append(f"cwire{index} {names[keys[net]]} vss {femtofarads:.6g}f")
    lines.append(".ends phase_gen")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--routed", type=Path, help="gate-level netlist of the routed generator, in place of synthesis")
    parser.add_argument("--spef", type=Path,
                        help="parasitics of the routed generator, lumped to vss per net; needs --routed")
    parser.add_argument("--command", default="python3 flow/cells.py", help="command named on the first line")
    args = parser.parse_args()

    wiring = None
    if args.spef:
        if not args.routed:
            raise CellsError("--spef needs --routed")
        if ROOT / "build" not in args.output.resolve().parents:
            raise CellsError("a netlist with extracted wiring is written under build/ only")
        wiring = read_spef(args.spef)

    with tempfile.TemporaryDirectory() as folder:
        json_path = Path(folder) / "phase_gen.json"
        synthesize(json_path, args.routed)
        design = json.loads(json_path.read_text())
    netlist = spice_netlist(design, kit_ports(CELL_NETLIST.read_text()), wiring)
    source = "the routed generator" if args.routed else "rtl/phase_gen.sv"
    if wiring is not None:
        source += f" and {args.spef.name}"
        net, ohms = max(wiring.resistance.items(), key=lambda item: item[1])
        print(f"cells: {len(wiring.capacitance)} nets, {sum(wiring.capacitance.values()):.1f} fF of wiring "
              f"lumped to vss, largest summed resistance {ohms:.1f} ohm ({net}), not modelled", file=sys.stderr)
    args.output.write_text(f"* generated by '{args.command}' from {source}, do not edit\n" + netlist)


if __name__ == "__main__":
    try:
        main()
    except (CellsError, OSError, KeyError) as error:
        print(f"cells: {error}", file=sys.stderr)
        sys.exit(1)
