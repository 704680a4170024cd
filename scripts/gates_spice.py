"""Transistor-level SPICE subcircuit of a sky130_fd_sc_hd gate netlist of the sequencer."""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "vdds", "VPB": "vdds", "VGND": "0", "VNB": "0"}
SUPPLY_PORTS = {"VDD": "vdds", "VSS": "0"}  # power ports of a netlist written with its supplies
CONSTANTS = {"1'b0": "0", "1'b1": "vdds"}

# Verilog port bit and subcircuit port, in the order of the cosim include
SEQUENCER_PORTS = [
    ("clk", "clk"), ("rst_n", "rst_n"), ("por_n", "por_n"), ("en", "en"), ("act", "act"),
    ("cal", "cal"),
    ("trim[5]", "t5"), ("trim[4]", "t4"), ("trim[3]", "t3"), ("trim[2]", "t2"), ("trim[1]", "t1"),
    ("trim[0]", "t0"),
    ("comp", "comp"), ("hv_ok", "hv_ok"), ("guard", "guard"), (None, "vdds"),
    ("drv_on", "drv"), ("rel", "rel"), ("keep", "keep"), ("int_run", "run"), ("ref_arm", "arm"),
    ("ref_on", "refon"), ("strobe", "stb"),
    ("dac[5]", "d5"), ("dac[4]", "d4"), ("dac[3]", "d3"), ("dac[2]", "d2"), ("dac[1]", "d1"),
    ("dac[0]", "d0"),
    ("byp", "byp"), ("armed", "armed"), ("diag", "diag"), ("valid", "valid"),
]

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d+'[bB][01]+)
  | (?P<number>\d+)
  | (?P<word>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\],.;:=])
""", re.VERBOSE)


class GatesError(ValueError):
    pass


# CELL LIBRARY

def read_cells(path):
    """{cell: (pins, subcircuit text, device count)} from the kit's SPICE file."""
    cells = {}
    current = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            current = (fields[1], [f for f in fields[2:] if "=" not in f], [line], [0])
        elif current is not None:
            current[2].append(line)
            if fields[0].lower() == ".ends":
                cells[current[0]] = (current[1], "\n".join(current[2]), current[3][0])
                current = None
            elif not fields[0].startswith(("*", "+")):
                current[3][0] += 1
    return cells


def read_directions(path):
    """{cell: {pin: direction}} of the signal pins in a Liberty file."""
    directions = {}
    cell = pin = None
    for line in Path(path).read_text().splitlines():
        match = re.match(r'\s*(cell|pin)\s*\(\s*"?([^")]+)"?\s*\)', line)
        if match:
            if match.group(1) == "cell":
                cell = match.group(2)
                directions[cell] = {}
            else:
                pin = match.group(2)
            continue
        match = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
        if match and cell and pin:
            directions[cell][pin] = match.group(1)
            pin = None
    return directions


# VERILOG

def statements(text):
    """[(line number, tokens)] of each statement, comments and attributes removed."""
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)",
                  lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    result = []
    tokens = []
    line = 1
    start = None
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise GatesError(f"line {line}: cannot parse {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(0)
        position = match.end()
        if kind == "space":
            line += value.count("\n")
            continue
        if start is None:
            start = line
        if kind == "escaped":
            value = value[1:]
        tokens.append((kind, value))
        if (kind, value) in (("symbol", ";"), ("word", "endmodule")):
            result.append((start, tokens))
            tokens = []
            start = None
    if tokens:
        raise GatesError(f"line {start}: statement not closed")
    return result


def net_reference(tokens, line, widths):
    """Bit-level net name of a connection's tokens, a constant, or None when empty."""
    values = [value for _, value in tokens]
    if not tokens:
        return None
    if len(tokens) == 1 and tokens[0][0] == "constant":
        if values[0] not in CONSTANTS:
            raise GatesError(f"line {line}: constant {values[0]} is not one bit")
        return values[0]
    if len(tokens) == 1 and tokens[0][0] in ("word", "escaped"):
        name = values[0]
        if name not in widths:
            raise GatesError(f"line {line}: net {name} is not declared")
        if widths[name] is not None:
            raise GatesError(f"line {line}: bus {name} connected to one pin")
        return name
    if (len(tokens) == 4 and tokens[0][0] in ("word", "escaped") and values[1] == "["
            and tokens[2][0] == "number" and values[3] == "]"):
        name, bit = values[0], int(values[2])
        if widths.get(name) is None:
            raise GatesError(f"line {line}: {name} is not a declared bus")
        low, high = sorted(widths[name])
        if not low <= bit <= high:
            raise GatesError(f"line {line}: bit {bit} outside {name}")
        return f"{name}[{bit}]"
    raise GatesError(f"line {line}: cannot parse connection {' '.join(values)}")


def split_commas(tokens):
    parts, depth, part = [], 0, []
    for token in tokens:
        if token[1] in "([" and token[0] == "symbol":
            depth += 1
        elif token[1] in ")]" and token[0] == "symbol":
            depth -= 1
        if token == ("symbol", ",") and depth == 0:
            parts.append(part)
            part = []
        else:
            part.append(token)
    parts.append(part)
    return parts


def read_verilog(text):
    """Module name, port bits with their direction, instances and aliases of a flat netlist."""
    module = None
    header = []
    widths = {}
    directions = {}
    instances = []
    aliases = []
    ended = False
    for line, tokens in statements(text):
        values = [value for _, value in tokens]
        keyword = values[0] if tokens[0][0] == "word" else None
        if ended:
            raise GatesError(f"line {line}: more than one module")
        if keyword == "module":
            if module is not None or len(values) < 3 or tokens[1][0] not in ("word", "escaped"):
                raise GatesError(f"line {line}: cannot parse the module header")
            module = values[1]
            if values[2:] != [";"]:
                if values[2] != "(" or values[-2:] != [")", ";"]:
                    raise GatesError(f"line {line}: cannot parse the module header")
                for part in split_commas(tokens[3:-2]):
                    if len(part) != 1 or part[0][0] not in ("word", "escaped"):
                        raise GatesError(f"line {line}: cannot parse the port list")
                    header.append(part[0][1])
            continue
        if module is None:
            raise GatesError(f"line {line}: statement before the module header")
        if keyword == "endmodule":
            ended = True
        elif keyword in ("input", "output", "inout", "wire"):
            rest = tokens[1:-1]
            span = None
            if rest and rest[0] == ("symbol", "["):
                if (len(rest) < 5 or rest[1][0] != "number" or rest[2] != ("symbol", ":")
                        or rest[3][0] != "number" or rest[4] != ("symbol", "]")):
                    raise GatesError(f"line {line}: cannot parse the range")
                span = (int(rest[1][1]), int(rest[3][1]))
                rest = rest[5:]
            for part in split_commas(rest):
                if len(part) != 1 or part[0][0] not in ("word", "escaped"):
                    raise GatesError(f"line {line}: cannot parse the declaration")
                name = part[0][1]
                if name in widths and widths[name] != span:
                    raise GatesError(f"line {line}: {name} declared twice with other widths")
                widths[name] = span
                if keyword != "wire":
                    directions[name] = keyword
        elif keyword == "assign":
            if "=" not in values:
                raise GatesError(f"line {line}: cannot parse the assignment")
            split = values.index("=")
            left = net_reference(tokens[1:split], line, widths)
            right = net_reference(tokens[split + 1:-1], line, widths)
            if left is None or right is None:
                raise GatesError(f"line {line}: cannot parse the assignment")
            aliases.append((line, left, right))
        elif (len(tokens) >= 5 and tokens[0][0] == "word" and tokens[1][0] in ("word", "escaped")
              and values[2] == "(" and values[-2:] == [")", ";"]):
            pins = {}
            body = tokens[3:-2]
            for part in split_commas(body) if body else []:
                names = [value for _, value in part]
                if (len(part) < 4 or names[0] != "." or part[1][0] != "word" or names[2] != "("
                        or names[-1] != ")"):
                    raise GatesError(f"line {line}: cannot parse pin {' '.join(names)}")
                if names[1] in pins:
                    raise GatesError(f"line {line}: pin {names[1]} connected twice")
                pins[names[1]] = net_reference(part[3:-1], line, widths)
            instances.append((line, values[0], values[1], pins))
        else:
            raise GatesError(f"line {line}: cannot parse {' '.join(values[:6])}")
    if module is None or not ended:
        raise GatesError("no complete module")

    ports = {}
    for name in header:
        if name not in directions:
            raise GatesError(f"port {name} has no direction")
    for name, direction in directions.items():
        if name not in header:
            raise GatesError(f"{direction} {name} is not in the port list")
        span = widths[name]
        if span is None:
            ports[name] = direction
        else:
            low, high = sorted(span)
            for bit in range(low, high + 1):
                ports[f"{name}[{bit}]"] = direction
    return module, ports, instances, aliases


# CONVERSION

class Nets:
    """Verilog bit nets joined by assignments, each with one SPICE node name."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def spice_name(name):
    return re.sub(r"[^a-z0-9_]", "_", name.lower())


def convert(text, cells, directions, ports=SEQUENCER_PORTS, name="mintrip_seq_gates"):
    """SPICE text of the subcircuit, and a summary {cells, dropped, devices}."""
    module, verilog_ports, instances, aliases = read_verilog(text)
    supplies = {}
    for bit in list(verilog_ports):
        if bit in SUPPLY_PORTS:
            if verilog_ports.pop(bit) == "output":
                raise GatesError(f"supply port {bit} is an output")
            supplies[bit] = SUPPLY_PORTS[bit]
        elif verilog_ports[bit] == "inout":
            raise GatesError(f"port {bit} is an inout")
    mapped = {bit: port for bit, port in ports if bit is not None}
    for bit in verilog_ports:
        if bit not in mapped:
            raise GatesError(f"port {bit} of {module} has no place in {name}")
    for bit, port in mapped.items():
        if bit not in verilog_ports:
            raise GatesError(f"port {port} ({bit}) is missing from {module}")

    nets = Nets()
    for _, left, right in aliases:
        nets.join(left, right)

    # names: ports and supplies first, then every other net as it first appears
    node = {}
    for bit, port in mapped.items():
        root = nets.find(bit)
        if root in node:
            raise GatesError(f"ports {node[root]} and {port} are one net")
        node[root] = port
    for net, supply in sorted(CONSTANTS.items()) + sorted(supplies.items()):
        root = nets.find(net)
        if node.setdefault(root, supply) != supply:
            raise GatesError(f"{node[root]} is tied to {net}")
    taken = {port for _, port in ports} | {"0", "gnd"}

    def node_of(net):
        root = nets.find(net)
        if root not in node:
            base = spice_name(root)
            candidate = base
            count = 1
            while candidate in taken:
                count += 1
                candidate = f"{base}_{count}"
            taken.add(candidate)
            node[root] = candidate
        return node[root]

    drivers = {}
    loads = {}
    for bit, direction in verilog_ports.items():
        if direction == "input":
            drivers.setdefault(node_of(bit), []).append(f"input {bit}")
        else:
            loads.setdefault(node_of(bit), []).append(f"{direction} {bit}")
    drivers.setdefault("0", []).append("ground")
    drivers.setdefault("vdds", []).append("supply")

    lines = []
    used = {}
    dropped = 0
    devices = 0
    instance_names = set()
    for line, cell, instance, pins in instances:
        if cell not in cells:
            raise GatesError(f"line {line}: cell {cell} is not in the cell library")
        cell_pins, body, count = cells[cell]
        for pin, net in pins.items():
            if pin not in cell_pins:
                raise GatesError(f"line {line}: {cell} has no pin {pin}")
            if pin in SUPPLY_PINS and net is not None and node_of(net) != SUPPLY_PINS[pin]:
                raise GatesError(f"line {line}: {pin} of {instance} is on {net}")
        if count == 0:
            if any(pin not in SUPPLY_PINS for pin in cell_pins):
                raise GatesError(f"line {line}: {cell} has signal pins and no devices")
            dropped += 1
            continue
        pin_directions = directions.get(cell, {})
        nodes = []
        for pin in cell_pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            direction = pin_directions.get(pin)
            if direction not in ("input", "output"):
                raise GatesError(f"line {line}: pin {pin} of {cell} has no direction")
            net = pins.get(pin)
            if net is None:
                if direction == "input":
                    raise GatesError(f"line {line}: input {pin} of {instance} is unconnected")
                net = f"{instance}.{pin}"
            spice_node = node_of(net)
            book = drivers if direction == "output" else loads
            book.setdefault(spice_node, []).append(f"{instance}.{pin}")
            nodes.append(spice_node)
        label = "x" + spice_name(instance)
        candidate = label
        count_same = 1
        while candidate in instance_names:
            count_same += 1
            candidate = f"{label}_{count_same}"
        instance_names.add(candidate)
        lines.append(f"{candidate} {' '.join(nodes)} {cell}")
        used[cell] = body
        devices += count

    for bit, port in mapped.items():
        spice_node = node_of(bit)
        if verilog_ports[bit] == "input" and spice_node not in loads:
            raise GatesError(f"port {port} ({bit}) is left unconnected")
        if verilog_ports[bit] == "output" and spice_node not in drivers:
            raise GatesError(f"port {port} ({bit}) is left unconnected")

    for spice_node, sources in drivers.items():
        if len(sources) > 1:
            raise GatesError(f"net {spice_node} has {len(sources)} drivers: {', '.join(sources)}")
    for spice_node, sinks in loads.items():
        if spice_node not in drivers:
            raise GatesError(f"net {spice_node} is not driven ({', '.join(sinks)})")
    port_names = [port for _, port in ports]
    text = [f".subckt {name} {' '.join(port_names)}"]
    text += lines
    text.append(f".ends {name}")
    text.append("")
    text += [used[cell] + "\n" for cell in sorted(used)]
    summary = {"cells": len(lines), "dropped": dropped, "devices": devices}
    return "\n".join(text), summary


def header(name, netlist, cells):
    return (f"* {name}: generated by scripts/gates_spice.py from {netlist}\n"
            f"* with the cell subcircuits of {cells}; do not edit\n")


def main(argv=None):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--name", default="mintrip_seq_gates")
    parser.add_argument("--cells", type=Path, default=pdk / "spice/sky130_fd_sc_hd.spice")
    parser.add_argument("--liberty", type=Path,
                        default=pdk / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    args = parser.parse_args(argv)
    try:
        text, summary = convert(args.netlist.read_text(), read_cells(args.cells),
                                read_directions(args.liberty), name=args.name)
    except GatesError as error:
        sys.exit(f"{args.netlist}: {error}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(header(args.name, args.netlist, args.cells) + text)
    print(f"{args.output}: {summary['cells']} cells, {summary['devices']} devices, "
          f"{summary['dropped']} without devices dropped")


if __name__ == "__main__":
    main()
