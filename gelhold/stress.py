import argparse
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# KIT CELLS
DEVICE_CELLS = ("sg13_lv_nmos", "sg13_lv_pmos")
LEAF_CELLS = {  # kit subcircuits and their terminal counts
    "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
    "cap_cmim": 2, "cap_rfcmim": 3, "rppd": 3, "rhigh": 3, "rsil": 3,
}
MOS_TERMINALS = ("d", "g", "s", "b")
GROUND_NAMES = ("0", "gnd")
MAXIMUM_DEPTH = 64


class NetlistError(ValueError):
    """The netlist cannot be read or expanded."""


@dataclass
class Instance:
    name: str
    nodes: tuple
    cell: str
    source: str  # file:line
    fingers: int = 1  # ng, or 1 where the line gives none


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    instances: list = field(default_factory=list)
    source: str = ""


@dataclass
class Netlist:
    top: Subcircuit
    subcircuits: dict
    global_nodes: set


@dataclass
class Device:
    name: str  # hierarchical instance name, xdut.xsampler.xm1
    cell: str
    terminals: dict  # terminal -> full node name
    fingers: int = 1


@dataclass
class DeviceStress:
    device: str
    cell: str
    pair: tuple  # two terminal names
    nodes: tuple  # their node names
    value: float  # V, magnitude
    index: int  # time point of the largest value
    time: float = float("nan")


@dataclass
class StressResult:
    worst: DeviceStress
    table: list  # DeviceStress of every device, largest first


# READING

def read_netlist(deck, extra_files=(), search_paths=()):
    """Read a deck (its first line is the title) and any extra netlist files.

    .include files are found next to the file that includes them, then in
    search_paths. .lib lines (the kit's models) are left alone.
    """
    reader = _Reader([Path(path) for path in search_paths])
    reader.read_file(Path(deck), has_title=True)
    for path in extra_files:
        reader.read_file(Path(path), has_title=False)
    if reader.stack:
        raise NetlistError(f".subckt {reader.stack[-1].name} from {reader.stack[-1].source} has no .ends")
    return Netlist(top=reader.top, subcircuits=reader.subcircuits, global_nodes=reader.global_nodes)


class _Reader:
    def __init__(self, search_paths):
        self.search_paths = search_paths
        self.top = Subcircuit(name="", ports=(), source="top level")
        self.subcircuits = {}
        self.stack = []
        self.global_nodes = set(GROUND_NAMES)
        self.seen_files = set()
        self.ended = False

    def read_file(self, path, has_title):
        resolved = path.resolve()
        if resolved in self.seen_files:
            return
        if not path.is_file():
            raise NetlistError(f"netlist file {path} not found")
        self.seen_files.add(resolved)
        try:
            text = path.read_text()
        except UnicodeDecodeError:
            raise NetlistError(f"{path} is not a text file") from None
        self.ended = False

        in_control = False
        for number, line in _logical_lines(text, skip_title=has_title):
            where = f"{path}:{number}"
            lowered = line.lower()
            keyword = lowered.split()[0]
            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
            elif keyword == ".end":
                self.ended = True
                break
            elif keyword in (".include", ".inc"):
                self.read_file(self._find(line.split(None, 1)[1:], path, where), has_title=False)
            elif keyword == ".subckt":
                self._start_subcircuit(lowered, where)
            elif keyword == ".ends":
                if not self.stack:
                    raise NetlistError(f"{where}: .ends without .subckt")
                finished = self.stack.pop()
                fields = lowered.split()
                if len(fields) > 1 and fields[1] != finished.name:
                    raise NetlistError(f"{where}: .ends {fields[1]} closes .subckt {finished.name}")
            elif keyword == ".global":
                self.global_nodes.update(lowered.split()[1:])
            elif keyword.startswith("x"):
                self._add_instance(lowered, where)

    def _find(self, argument, including, where):
        if not argument:
            raise NetlistError(f"{where}: .include without a file")
        name = argument[0].strip().strip("'\"")
        candidates = [Path(name)] if Path(name).is_absolute() else (
            [including.parent / name] + [folder / name for folder in self.search_paths] + [Path(name)])
        for candidate in candidates:
            if candidate.is_file():
                return candidate
        raise NetlistError(f"{where}: included file {name} not found")

    def _start_subcircuit(self, line, where):
        tokens = _tokens(line)
        if len(tokens) < 2:
            raise NetlistError(f"{where}: .subckt without a name")
        ports = []
        for token in tokens[2:]:
            if "=" in token or token == "params:":
                break
            ports.append(token)
        subcircuit = Subcircuit(name=tokens[1], ports=tuple(ports), source=where)
        previous = self.subcircuits.get(subcircuit.name)
        if previous is not None:
            raise NetlistError(f"{where}: .subckt {subcircuit.name} is already defined at {previous.source}")
        self.subcircuits[subcircuit.name] = subcircuit
        self.stack.append(subcircuit)

    def _add_instance(self, line, where):
        tokens = _tokens(line)
        positional = []
        for token in tokens[1:]:
            if "=" in token or token == "params:":
                break
            positional.append(token)
        if not positional:
            raise NetlistError(f"{where}: instance {tokens[0]} names no subcircuit")
        instance = Instance(name=tokens[0], nodes=tuple(positional[:-1]), cell=positional[-1], source=where,
                            fingers=_fingers(tokens, where))
        scope = self.stack[-1] if self.stack else self.top
        scope.instances.append(instance)


def _fingers(tokens, where):
    for token in tokens:
        name, _, value = token.partition("=")
        if name.lower() == "ng":
            try:
                count = int(value)
            except ValueError:
                raise NetlistError(f"{where}: finger count {value!r} is not a whole number") from None
            if count < 1:
                raise NetlistError(f"{where}: finger count {count} is below one")
            return count
    return 1


def _logical_lines(text, skip_title):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if skip_title and number == 1:
            continue
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        # Inline comments: ; anywhere, $ after white space
        stripped = stripped.split(";", 1)[0]
        stripped = re.split(r"\s\$", stripped, maxsplit=1)[0].strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation line with nothing to continue")
            lines[-1][1] += " " + stripped[1:]
        else:
            lines.append([number, stripped])
    return [(number, line) for number, line in lines]


def _tokens(line):
    # Keeps {expressions} and quoted strings whole, and joins "w = 2u" into "w=2u"
    line = re.sub(r"\s*=\s*", "=", line)
    tokens, current, depth, quote = [], "", 0, ""
    for character in line:
        if quote:
            current += character
            quote = "" if character == quote else quote
        elif character in "'\"":
            current += character
            quote = character
        elif character == "{":
            depth += 1
            current += character
        elif character == "}":
            depth -= 1
            current += character
        elif character.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if current:
        tokens.append(current)
    return tokens


# EXPANSION

def expand(netlist, cells=DEVICE_CELLS, leaf_cells=None):
    """Every instance of the given kit cells, with full node names of its four terminals.

    The hierarchy is expanded from the top as ngspice does, so each terminal
    gets the lower-case node name of the raw file (xdut.xsampler.xbs1.gate,
    top-level nodes plain, a port taking its parent's node). Ground is 0, and
    gnd is taken as its alias.

    Raises NetlistError for an instance of an unknown subcircuit or one with
    the wrong number of nodes.
    """
    leaves = dict(LEAF_CELLS if leaf_cells is None else leaf_cells)
    wanted = {cell.lower() for cell in cells}
    for cell in wanted:
        if leaves.get(cell) != len(MOS_TERMINALS):
            raise NetlistError(f"device cell {cell} must be a four-terminal leaf cell")
    devices = []
    _expand_scope(netlist, netlist.top, "", {}, leaves, wanted, devices, depth=0)
    return devices


def _expand_scope(netlist, scope, path, port_map, leaves, wanted, devices, depth):
    if depth > MAXIMUM_DEPTH:
        raise NetlistError(f"hierarchy deeper than {MAXIMUM_DEPTH} at {path}: a subcircuit instantiates itself")

    def resolve(node):
        if node in port_map:
            return port_map[node]
        if node in netlist.global_nodes:
            return "0" if node in GROUND_NAMES else node
        return f"{path}.{node}" if path else node

    for instance in scope.instances:
        full_name = f"{path}.{instance.name}" if path else instance.name
        nodes = [resolve(node) for node in instance.nodes]
        if instance.cell in leaves:
            if len(nodes) != leaves[instance.cell]:
                raise NetlistError(f"{instance.source}: {instance.name} gives {instance.cell} {len(nodes)} nodes, "
                                   f"it has {leaves[instance.cell]}")
            if instance.cell in wanted:
                devices.append(Device(name=full_name, cell=instance.cell,
                                      terminals=dict(zip(MOS_TERMINALS, nodes)), fingers=instance.fingers))
            continue
        subcircuit = netlist.subcircuits.get(instance.cell)
        if subcircuit is None:
            raise NetlistError(f"{instance.source}: {instance.name} instantiates unknown subcircuit {instance.cell}")
        if len(nodes) != len(subcircuit.ports):
            raise NetlistError(f"{instance.source}: {instance.name} gives {instance.cell} {len(nodes)} nodes, "
                               f"its .subckt at {subcircuit.source} has {len(subcircuit.ports)} ports")
        _expand_scope(netlist, subcircuit, full_name, dict(zip(subcircuit.ports, nodes)), leaves, wanted, devices,
                      depth + 1)


# STRESS

def terminal_stress(devices, waveforms, time=None):
    """Largest |V(a) - V(b)| in V over the six terminal pairs and all time points, per device.

    waveforms maps node names (xdut.n1, or v(xdut.n1) as in a raw file) to
    arrays of one length. A terminal on a node without a waveform raises
    KeyError, except ground.
    """
    if not devices:
        raise ValueError("no devices to check")
    lookup = {str(name).lower(): values for name, values in waveforms.items()}
    length = None
    cache = {}

    def wave(node, device, terminal):
        nonlocal length
        if node in cache:
            return cache[node]
        if node in GROUND_NAMES:
            values = None
        else:
            values = lookup.get(node, lookup.get(f"v({node})"))
            if values is None:
                raise KeyError(f"no waveform for node {node} at terminal {terminal} of {device}")
            values = np.asarray(values)
            if values.ndim != 1 or values.dtype.kind not in "iuf" or values.size == 0:
                raise ValueError(f"waveform of node {node} is not a real one-dimensional array")
            if not np.all(np.isfinite(values)):
                raise ValueError(f"waveform of node {node} holds NaN or infinite values")
            if length is None:
                length = values.size
            elif values.size != length:
                raise ValueError(f"waveform of node {node} has {values.size} points, others have {length}")
        cache[node] = values
        return values

    table = []
    for device in devices:
        levels = [wave(device.terminals[terminal], device.name, terminal) for terminal in MOS_TERMINALS]
        best = None
        for first, second in itertools.combinations(range(len(MOS_TERMINALS)), 2):
            if levels[first] is None and levels[second] is None:
                difference = np.zeros(1)
            elif levels[first] is None:
                difference = np.abs(levels[second])
            elif levels[second] is None:
                difference = np.abs(levels[first])
            else:
                difference = np.abs(levels[first] - levels[second])
            index = int(np.argmax(difference))
            value = float(difference[index])
            if best is None or value > best.value:
                pair = (MOS_TERMINALS[first], MOS_TERMINALS[second])
                best = DeviceStress(device=device.name, cell=device.cell, pair=pair,
                                    nodes=(device.terminals[pair[0]], device.terminals[pair[1]]), value=value,
                                    index=index)
        table.append(best)

    if time is not None:
        instants = np.asarray(time, dtype=float)
        for row in table:
            if length is not None and instants.size != length:
                raise ValueError(f"time has {instants.size} points, waveforms have {length}")
            row.time = float(instants[row.index])
    table.sort(key=lambda row: row.value, reverse=True)
    return StressResult(worst=table[0], table=table)


def format_table(result, rows=None):
    lines = [f"{'device':<40} {'cell':<14} {'pair':<5} {'V':>7} {'time':>11}"]
    for row in result.table[:rows]:
        lines.append(f"{row.device:<40} {row.cell:<14} {row.pair[0]}-{row.pair[1]:<3} {row.value:7.3f} "
                     f"{row.time:11.4g}")
    return "\n".join(lines)


# COMMAND

def main(arguments=None):
    from gelhold.rawfile import read_raw

    parser = argparse.ArgumentParser(prog="python3 -m gelhold.stress",
                                     description="Largest terminal-pair voltage of sg13_lv devices in a transient")
    parser.add_argument("raw", help="ngspice raw file of the transient, with every device node saved")
    parser.add_argument("deck", help="the deck that made it")
    parser.add_argument("netlists", nargs="*", help="netlist files of the cells that the deck instantiates")
    parser.add_argument("--figure", default="vmax_lv_v", help="name under which the worst value is printed")
    parser.add_argument("--rows", type=int, default=10, help="devices listed on standard error")
    options = parser.parse_args(arguments)

    devices = expand(read_netlist(options.deck, options.netlists))
    plot = read_raw(options.raw)
    result = terminal_stress(devices, plot.node_voltages(), plot.scale_values())
    print(format_table(result, options.rows), file=sys.stderr)
    print(f"{options.figure} = {result.worst.value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
