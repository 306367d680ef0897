"""Structural Verilog of a routed block as a SPICE subcircuit on the kit's cell transistors.

    python3 -m gabrine.cellnetlist ROUTED.v CELLS.spice OUTPUT.spice --ports clk pd therm[0:14] ...

Every instance of the netlist is kept, physical cells too, and the subcircuits of the cells
that it uses are copied from the kit's SPICE after it. A bus port b[i:j] becomes nodes bi to bj,
and supply ports are lower-cased.
"""

import argparse
import re
import sys
from pathlib import Path

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBdDhH][0-9a-fA-F_xXzZ]+|\d+|\S")


class NetlistError(Exception):
    pass


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


def bare(name):
    return name[1:] if name.startswith("\\") else name


def read_module(text):
    """Ports with their widths, and instances with their named connections, of the one module."""
    words = tokens(text)
    if words.count("module") != 1:
        raise NetlistError("the netlist must hold exactly one module")
    if "assign" in words:
        raise NetlistError("assign statements are not supported")
    at = words.index("module") + 1
    name = bare(words[at])
    at = words.index(";", at) + 1
    ports, instances = {}, []
    while at < len(words) and words[at] != "endmodule":
        word = words[at]
        if word in ("input", "output", "inout", "wire"):
            at, width, names = read_declaration(words, at + 1)
            if word != "wire":
                for port in names:
                    ports[port] = width
        else:
            at, instance = read_instance(words, at)
            instances.append(instance)
    if at >= len(words):
        raise NetlistError("the module has no endmodule")
    return name, ports, instances


def read_declaration(words, at):
    width = None
    if words[at] == "[":
        if words[at + 2] != ":" or words[at + 4] != "]":
            raise NetlistError(f"unreadable range at {' '.join(words[at:at + 5])}")
        high, low = int(words[at + 1]), int(words[at + 3])
        width = (min(high, low), max(high, low))
        at += 5
    names = []
    while words[at] != ";":
        if words[at] != ",":
            names.append(bare(words[at]))
        at += 1
    return at + 1, width, names


def read_instance(words, at):
    cell, name = words[at], bare(words[at + 1])
    if words[at + 2] != "(":
        raise NetlistError(f"instance {name} of {cell} has no named connections")
    at += 3
    pins = {}
    while words[at] != ")":
        if words[at] == ",":
            at += 1
            continue
        if words[at] != "." or words[at + 2] != "(":
            raise NetlistError(f"instance {name}: unreadable connection near {' '.join(words[at:at + 4])}")
        pin = words[at + 1]
        at += 3
        net = []
        while words[at] != ")":
            net.append(words[at])
            at += 1
        pins[pin] = read_net(net, name, pin)
        at += 1
    if words[at + 1] != ";":
        raise NetlistError(f"instance {name} does not end with ;")
    return at + 2, (cell, name, pins)


def read_net(net, instance, pin):
    if not net:
        return None
    if re.fullmatch(r"\d+'.*", net[0]):
        raise NetlistError(f"instance {instance} pin {pin} is tied to a constant, use a tie cell")
    if len(net) == 1:
        return bare(net[0])
    if len(net) == 4 and net[1] == "[" and net[3] == "]":
        return f"{bare(net[0])}[{net[2]}]"
    raise NetlistError(f"instance {instance} pin {pin}: unreadable net {' '.join(net)}")


def read_cells(text):
    """Pin order and body of each subcircuit in the kit's SPICE."""
    cells = {}
    lines = text.splitlines()
    at = 0
    while at < len(lines):
        fields = lines[at].split()
        if fields and fields[0].lower() == ".subckt":
            start = at
            while at < len(lines) and not lines[at].lower().startswith(".ends"):
                at += 1
            if at == len(lines):
                raise NetlistError(f"subcircuit {fields[1]} has no .ends")
            cells[fields[1]] = (fields[2:], "\n".join(lines[start:at + 1]))
        at += 1
    return cells


def expand_ports(spec, ports):
    """Ordered (Verilog name, node) pairs for the subcircuit line."""
    pairs = []
    for item in spec:
        match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", item)
        if match:
            base, first, last = match.group(1), int(match.group(2)), int(match.group(3))
            if ports.get(base) != (min(first, last), max(first, last)):
                raise NetlistError(f"port {item} does not match the module's {base} {ports.get(base)}")
            step = 1 if last >= first else -1
            pairs.extend((f"{base}[{bit}]", f"{base}{bit}") for bit in range(first, last + step, step))
        else:
            if item not in ports or ports[item] is not None:
                raise NetlistError(f"port {item} is not a single-bit port of the module")
            pairs.append((item, item.lower()))
    listed = {re.sub(r"\[.*", "", item) for item in spec}
    if listed != set(ports):
        raise NetlistError(f"ports listed {sorted(listed)} differ from the module's {sorted(ports)}")
    return pairs


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def write_subckt(verilog, cells_text, port_spec, source=""):
    name, ports, instances = read_module(verilog)
    cells = read_cells(cells_text)
    pairs = expand_ports(port_spec, ports)
    nodes = dict(pairs)
    taken = set(nodes.values())

    def node(net):
        if net not in nodes:
            candidate = "n_" + spice_name(net)
            if candidate in taken:
                raise NetlistError(f"net {net} collides with another after renaming")
            nodes[net] = candidate
            taken.add(candidate)
        return nodes[net]

    lines = [f"* {name} as routed, on the kit's cell subcircuits, typed out by gabrine/cellnetlist.py",
             f"* from {source}, do not edit" if source else "* do not edit",
             "", f".subckt {name} {' '.join(node for _, node in pairs)}"]
    used, names = [], set()
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} of instance {instance} is not in the kit's SPICE")
        order, _ = cells[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"instance {instance} connects {sorted(unknown)}, which {cell} does not have")
        connected = []
        for pin in order:
            net = pins.get(pin)
            connected.append(node(net) if net is not None else node(f"{instance}.{pin}.open"))
        label = "x" + spice_name(instance)
        if label in names:
            raise NetlistError(f"instance {instance} collides with another after renaming")
        names.add(label)
        lines.append(f"{label} {' '.join(connected)} {cell}")
        if cell not in used:
            used.append(cell)
    lines.append(f".ends {name}")
    for cell in sorted(used):
        lines.extend(["", cells[cell][1]])
    return "\n".join(lines) + "\n", len(instances)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gabrine.cellnetlist")
    parser.add_argument("verilog")
    parser.add_argument("cells")
    parser.add_argument("output")
    parser.add_argument("--ports", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        text, count = write_subckt(Path(args.verilog).read_text(), Path(args.cells).read_text(), args.ports,
                                   source=Path(args.verilog).name)
    except (OSError, NetlistError) as error:
        print(f"cellnetlist: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"cellnetlist: {count} instances written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
