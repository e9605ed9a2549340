#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

TRANSISTORS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__special_nfet_01v8",
    "sky130_fd_pr__special_pfet_01v8_hvt",
}
PASSIVE_PREFIXES = ("sky130_fd_pr__cap_", "sky130_fd_pr__res_", "sky130_fd_pr__diode_")
KIT_PREFIX = "sky130_fd_pr__"
CELL_PREFIX = "sky130_fd_sc_hd__"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TERMINALS = ("d", "g", "s", "b")
PAIRS = (("dg", 0, 1), ("ds", 0, 2), ("db", 0, 3), ("gs", 1, 2), ("gb", 1, 3), ("sb", 2, 3))

# ngspice maps gnd onto node 0 unless no_auto_gnd is set
GROUND = {"0", "gnd"}

# everything but transistors (m, q, j, z), which must come as kit subcircuits
OTHER_ELEMENTS = set("rclkvefghibdaswt")
SUBCKT_COMMANDS = {".param", ".model"}
FILE_COMMANDS = {
    ".param", ".model", ".global", ".option", ".options", ".temp", ".func", ".csparam",
    ".tran", ".ac", ".dc", ".op", ".noise", ".save", ".ic", ".nodeset", ".meas",
    ".measure", ".print", ".plot", ".probe", ".width", ".title",
}
INLINE_COMMENT = re.compile(r"(?:^|\s)(?:;|\$(?=\s|$))")
VARIABLE = re.compile(r"\$\{(\w+)\}|\$(\w+)")
PLAIN_NODE = re.compile(r"[a-z0-9_.#]+")
BAD_NODE = re.compile(r"[\"'(){}=,]")


class NetlistError(Exception):
    pass


class Instance(NamedTuple):
    name: str
    nodes: tuple
    cell: str
    where: str


class Subckt(NamedTuple):
    name: str
    ports: tuple
    instances: list
    where: str


class Transistor(NamedTuple):
    path: str
    cell: str
    nodes: tuple


# reading

def logical_lines(path, skip_title):
    lines = []
    with open(path, errors="strict") as handle:
        for number, raw in enumerate(handle, 1):
            if skip_title and number == 1:
                continue
            text = INLINE_COMMENT.split(raw.rstrip("\n"), maxsplit=1)[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}:{number}: continuation line without a line to continue")
                lines[-1][1] += " " + text[1:]
                continue
            lines.append([f"{path}:{number}", text])
    return [tuple(line) for line in lines]


def split_tokens(text, where):
    tokens = []
    current = ""
    depth = 0
    quote = None
    for char in text:
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{where}: unbalanced bracket")
        if char.isspace() and depth == 0 and not quote:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if depth or quote:
        raise NetlistError(f"{where}: unbalanced bracket or quote")
    if current:
        tokens.append(current)

    # join spaced parameters (w = 1, w= 1, w =1)
    joined = []
    pending = False
    for token in tokens:
        if pending or (token.startswith("=") and joined):
            joined[-1] += token
        else:
            joined.append(token)
        pending = joined[-1].endswith("=")
    if pending:
        raise NetlistError(f"{where}: parameter without a value")
    return joined


def split_parameters(tokens, where):
    for index, token in enumerate(tokens):
        if "=" in token or token == "params:":
            rest = [item for item in tokens[index:] if item != "params:"]
            for item in rest:
                name, _, value = item.partition("=")
                if not name or not value:
                    raise NetlistError(f"{where}: expected name=value, found {item!r}")
            return tokens[:index], rest
    return tokens, []


def check_node(node, where):
    if BAD_NODE.search(node):
        raise NetlistError(f"{where}: node name {node!r} is not supported")
    return node


def parse_instance(text, where):
    tokens, _ = split_parameters(split_tokens(text, where), where)
    if len(tokens) < 2:
        raise NetlistError(f"{where}: instance without a subcircuit: {text!r}")
    nodes = tuple(check_node(node, where) for node in tokens[1:-1])
    return Instance(tokens[0], nodes, tokens[-1], where)


class Netlist:
    def __init__(self, variables=None):
        self.variables = variables or {}
        self.subckts = {}
        self.top = []
        self.globals = set()
        self.read = set()

    def read_file(self, path, deck=False, title=False):
        path = Path(path).resolve()
        if path in self.read:
            return
        self.read.add(path)
        if not path.is_file():
            raise NetlistError(f"{path}: file not found")

        current = None
        control = False
        # ngspice ignores case, file paths keep theirs
        for where, original in logical_lines(path, title):
            text = original.lower()
            word = text.split()[0]

            if control:
                control = word != ".endc"
                continue
            if word == ".control" and current is None:
                control = True
                continue

            if word == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: nested .subckt is not supported")
                current = self.start_subckt(text, where)
            elif word == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends outside a subcircuit")
                fields = text.split()
                if len(fields) > 2 or (len(fields) == 2 and fields[1] != current.name):
                    raise NetlistError(f"{where}: .ends does not close {current.name}")
                current = None
            elif current is not None:
                self.subckt_line(current, word, text, where)
            elif word == ".end":
                break
            elif word in (".include", ".inc"):
                self.read_file(path.parent / self.include_path(original, where), deck=deck)
            elif word == ".lib":
                continue
            elif word == ".global":
                self.globals.update(check_node(node, where) for node in text.split()[1:])
            elif word in FILE_COMMANDS:
                continue
            elif word.startswith("."):
                raise NetlistError(f"{where}: {word} is not understood")
            elif not deck:
                raise NetlistError(f"{where}: element line outside a subcircuit in a netlist file")
            elif word[0] == "x":
                self.top.append(parse_instance(text, where))
            elif word[0] not in OTHER_ELEMENTS:
                raise NetlistError(f"{where}: device {word} is not supported")

        if control:
            raise NetlistError(f"{path}: .control without .endc")
        if current is not None:
            raise NetlistError(f"{path}: {current.name} is not closed by .ends")

    def include_path(self, text, where):
        fields = text.split(None, 1)
        if len(fields) != 2:
            raise NetlistError(f"{where}: .include without a file")
        name = fields[1].strip().strip("'\"")

        def value(match):
            variable = match.group(1) or match.group(2)
            if variable not in self.variables:
                raise NetlistError(f"{where}: ${variable} is not set")
            return self.variables[variable]

        return VARIABLE.sub(value, name)

    def start_subckt(self, text, where):
        tokens, _ = split_parameters(split_tokens(text, where), where)
        if len(tokens) < 2:
            raise NetlistError(f"{where}: .subckt without a name")
        name = tokens[1]
        ports = tuple(check_node(port, where) for port in tokens[2:])
        if len(set(ports)) != len(ports):
            raise NetlistError(f"{where}: {name} lists a port twice")
        if name in self.subckts:
            raise NetlistError(f"{where}: {name} is already defined at {self.subckts[name].where}")
        subckt = Subckt(name, ports, [], where)
        self.subckts[name] = subckt
        return subckt

    def subckt_line(self, subckt, word, text, where):
        if word[0] == "x":
            instance = parse_instance(text, where)
            if any(other.name == instance.name for other in subckt.instances):
                raise NetlistError(f"{where}: instance {instance.name} appears twice in {subckt.name}")
            subckt.instances.append(instance)
        elif word in SUBCKT_COMMANDS or word[0] in OTHER_ELEMENTS:
            pass
        else:
            raise NetlistError(f"{where}: {word} is not understood inside {subckt.name}")


# hierarchy

class Expansion:
    def __init__(self, netlist, cell_library, leave_cells_out, drawn=()):
        self.netlist = netlist
        self.drawn = set(drawn)
        self.cell_library = cell_library
        self.leave_cells_out = leave_cells_out
        self.cells = None
        self.transistors = []
        self.unprobed = []
        self.passives = 0
        self.expanded_cells = 0

    def run(self, instances):
        for instance in instances:
            self.walk(instance, "", None, (), False)
        if not self.transistors:
            raise NetlistError("no transistor found below the top")
        return self

    def resolve(self, node, prefix, ports):
        if node in GROUND:
            return "0"
        if node in self.netlist.globals:
            return node
        if ports is not None and node in ports:
            return ports[node]
        return prefix + node

    def definition(self, cell):
        if cell.startswith(CELL_PREFIX) and self.leave_cells_out:
            return None
        if cell in self.netlist.subckts:
            return self.netlist.subckts[cell]
        if not cell.startswith(CELL_PREFIX):
            return None
        if self.cells is None:
            if not self.cell_library.is_file():
                raise NetlistError(f"{self.cell_library}: standard-cell SPICE not found "
                                   "(use --leave-cells-out to list the cells as unprobed)")
            library = Netlist()
            library.read_file(self.cell_library)
            self.cells = library.subckts
        if cell not in self.cells:
            raise NetlistError(f"{cell} is not in {self.cell_library}")
        return self.cells[cell]

    # Below a drawn cell the extracted netlist is flat, and its nets carry the schematic's
    # path joined with underscores (xsamp_xbsp_ctl), as the layout labels them.
    def walk(self, instance, prefix, ports, stack, flat):
        path = prefix + instance.name
        nodes = tuple(self.resolve(node, prefix, ports) for node in instance.nodes)
        cell = instance.cell

        if cell in TRANSISTORS:
            if len(nodes) != len(TERMINALS):
                raise NetlistError(f"{instance.where}: {cell} needs 4 nodes (d g s b)")
            self.transistors.append(Transistor(path, cell, nodes))
            return
        if cell.startswith(PASSIVE_PREFIXES):
            self.passives += 1
            return

        subckt = self.definition(cell)
        if subckt is None and cell.startswith(CELL_PREFIX):
            self.unprobed.append((path, cell))
            return
        if subckt is None and cell.startswith(KIT_PREFIX):
            raise NetlistError(f"{instance.where}: kit device {cell} is not supported")
        if subckt is None:
            raise NetlistError(f"{instance.where}: subcircuit {cell} is not defined")
        if cell in stack:
            raise NetlistError(f"{instance.where}: {cell} instantiates itself")
        if len(nodes) != len(subckt.ports):
            raise NetlistError(f"{instance.where}: {cell} has {len(subckt.ports)} ports, "
                               f"the instance gives {len(nodes)} nodes")

        if cell.startswith(CELL_PREFIX):
            self.expanded_cells += 1
        inner = dict(zip(subckt.ports, nodes))
        separator = "_" if flat else "."
        for child in subckt.instances:
            self.walk(child, path + separator, inner, stack + (cell,), flat or cell in self.drawn)


# probes

def voltage(node):
    # ngspice parses a bare / or - inside v() as an operator, so quote such names
    return f"v({node})" if PLAIN_NODE.fullmatch(node) else f'v("{node}")'


def fragment(expansion, source):
    lines = [f"* stress probes from bench/stress_probes.py for {source}, place after tran"]
    for number, device in enumerate(expansion.transistors, 1):
        fields = []
        for pair, first, second in PAIRS:
            a, b = device.nodes[first], device.nodes[second]
            if a == b:
                fields.append(f"{pair} 0")
                continue
            if a == "0":
                a, b = b, a
            difference = voltage(a) if b == "0" else f"{voltage(a)}-{voltage(b)}"
            lines.append(f"let stress_{number}_{pair} = vecmax(abs({difference}))")
            fields.append(f"{pair} $&stress_{number}_{pair}")
        for terminal, node in zip(TERMINALS, device.nodes):
            if node == "0":
                fields.append(f"top_{terminal} 0")
                continue
            lines.append(f"let stress_{number}_{terminal} = vecmax({voltage(node)})")
            fields.append(f"top_{terminal} $&stress_{number}_{terminal}")
        lines.append(f'echo "stress {device.path} {" ".join(fields)}"')
    for path, cell in expansion.unprobed:
        lines.append(f'echo "unprobed {path} {cell}"')
    lines.append(f'echo "stress_total {len(expansion.transistors)}"')
    return "\n".join(lines) + "\n"


def save_lines(expansion, width=8):
    nodes = sorted({node for device in expansion.transistors for node in device.nodes} - {"0"})
    lines = ["* node saves for the stress probes, place before tran"]
    for start in range(0, len(nodes), width):
        lines.append("save " + " ".join(voltage(node) for node in nodes[start:start + width]))
    return "\n".join(lines) + "\n"


def variables(settings):
    # include paths may use $ROOT, which stands for the project root unless set otherwise
    values = {"ROOT": str(Path(__file__).resolve().parents[1])}
    values.update(os.environ)
    for setting in settings:
        name, equals, value = setting.partition("=")
        if not equals or not name:
            raise NetlistError(f"--set expects NAME=VALUE, got {setting!r}")
        values[name] = value
    return values


def main():
    parser = argparse.ArgumentParser(
        description="ngspice control lines that record the terminal stress of every transistor")
    parser.add_argument("netlists", nargs="*", help="files of subcircuit definitions")
    top = parser.add_mutually_exclusive_group(required=True)
    top.add_argument("--deck", help="top deck, its .include files are read too")
    top.add_argument("--top", help='top instance line, e.g. "x1 inp inn out vdd 0 channel"')
    parser.add_argument("--output", help="probe fragment, placed after tran (default stdout)")
    parser.add_argument("--save-output", help="save fragment, placed before tran, for decks that save selectively")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="variable for .include paths, ahead of the environment")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""),
                        help="PDK root for the standard-cell SPICE (default $PDK_ROOT)")
    parser.add_argument("--drawn", action="append", default=[], metavar="CELL",
                        help="cell simulated from its extracted layout, whose inner nets are flat")
    parser.add_argument("--leave-cells-out", action="store_true",
                        help="list standard cells as unprobed instead of expanding them")
    args = parser.parse_args()

    netlist = Netlist(variables(args.set))
    for path in args.netlists:
        netlist.read_file(path)
    if args.deck:
        netlist.read_file(args.deck, deck=True, title=True)
        instances = netlist.top
        source = args.deck
    else:
        where = "--top"
        if not args.top.strip().lower().startswith("x"):
            raise NetlistError(f"{where}: the top line must be an x instance")
        instances = [parse_instance(args.top.strip().lower(), where)]
        source = instances[0].name
    if not instances:
        raise NetlistError("no top instance found")

    expansion = Expansion(netlist, Path(args.pdk_root) / CELL_LIBRARY, args.leave_cells_out,
                          [cell.lower() for cell in args.drawn])
    text = fragment(expansion.run(instances), source)

    if args.save_output:
        Path(args.save_output).write_text(save_lines(expansion))
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    print(f"stress_probes: {len(expansion.transistors)} transistors, "
          f"{expansion.expanded_cells} standard-cell instances expanded, "
          f"{len(expansion.unprobed)} left out, {expansion.passives} passive kit devices",
          file=sys.stderr)
    for path, cell in expansion.unprobed:
        print(f"stress_probes: left out {path} ({cell})", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        sys.exit(f"stress_probes: {error}")
