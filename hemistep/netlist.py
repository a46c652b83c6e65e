"""SPICE netlist of the synthesized channel logic, with the kit cells' power pins."""

import re
import sys
from collections import Counter
from pathlib import Path

SUBCIRCUIT = "hs_logic_cells"
INPUTS = ("CKG", "RSTB", "Y", "BUSY")
OUTPUTS = ("SEN", "LAST", "DONE", "RAW_VALID", "RAW0", "RAW1", "RAW2") + tuple(f"CODE{bit}" for bit in range(8))
SUPPLIES = ("VDD", "VSS")
OPEN_PINS = {"Q_N"}
SEQUENTIAL = re.compile(r"^sg13g2_(s?df|dl[hl]|s?lgcp)")

# d_cosim vectors of hs_logic: in = {BUSY, Y, RSTB, CKG}, out = {CODE, RAW, RAW_VALID, DONE, LAST, SEN}
PORTS = {f"in[{bit}]": ("input", name) for bit, name in enumerate(INPUTS)}
PORTS.update({f"out[{bit}]": ("output", name) for bit, name in enumerate(OUTPUTS)})

TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)"
                   r"|([()\[\];,.:{}=#]))")


BLANK = re.compile(r"\s*\Z")


class NetlistError(ValueError):
    pass


def cell_pins(text):
    """Pin order of every .subckt in a SPICE library, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found, position = [], 0
    while position < len(text):
        if BLANK.match(text, position):
            break
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"cannot read the netlist near {text[position:position + 40]!r}")
        escaped, name, number, mark = match.groups()
        if escaped:
            found.append(("name", escaped[1:]))
        elif name:
            found.append(("name", name))
        elif number:
            found.append(("number", number))
        else:
            found.append(("mark", mark))
        position = match.end()
    return found


class Reader:
    def __init__(self, text):
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else ("end", "")

    def take(self, kind=None, value=None):
        item = self.peek()
        if item[0] == "end" or (kind and item[0] != kind) or (value and item[1] != value):
            wanted = value or kind or "more text"
            raise NetlistError(f"expected {wanted}, found {item[1] or 'the end'!r}")
        self.position += 1
        return item[1]

    def bits(self):
        """Bits of an optional [high:low] range, highest first, or None for a scalar."""
        if self.peek() != ("mark", "["):
            return None
        self.take("mark", "[")
        high = int(self.take("number"))
        self.take("mark", ":")
        low = int(self.take("number"))
        self.take("mark", "]")
        step = -1 if high >= low else 1
        return list(range(high, low + step, step))

    def net(self):
        name = self.take("name")
        if self.peek() == ("mark", "["):
            self.take("mark", "[")
            bit = self.take("number")
            if not bit.isdigit():
                raise NetlistError(f"bit select {name}[{bit}] is not a plain index")
            self.take("mark", "]")
            name = f"{name}[{bit}]"
        return name


def parse(text, joins=None):
    """(module name, {net: 'input', 'output' or 'wire'}, [(cell, instance, {pin: net or None})]).

    A list given as joins takes (net, net) for each assignment of one net to another,
    which are refused otherwise.
    """
    reader = Reader(text)
    reader.take("name", "module")
    module = reader.take("name")
    reader.take("mark", "(")
    while reader.peek() != ("mark", ")"):
        reader.take("name")
        if reader.peek() == ("mark", ","):
            reader.take("mark", ",")
    reader.take("mark", ")")
    reader.take("mark", ";")
    nets, instances = {}, []

    while reader.peek() != ("name", "endmodule"):
        word = reader.take("name")

        # declarations
        if word in ("input", "output", "wire"):
            bits = reader.bits()
            while True:
                name = reader.take("name")
                for net in ([name] if bits is None else [f"{name}[{bit}]" for bit in bits]):
                    if word != "wire" or net not in nets:
                        nets[net] = word
                if reader.peek() != ("mark", ","):
                    break
                reader.take("mark", ",")
            reader.take("mark", ";")
            continue

        if word == "assign" and joins is not None:
            target = reader.net()
            reader.take("mark", "=")
            joins.append((target, reader.net()))
            reader.take("mark", ";")
            continue

        # cell instances, by named pins only
        if word in ("assign", "reg", "always", "initial", "parameter", "localparam", "defparam", "module"):
            raise NetlistError(f"unexpected '{word}' in the flattened netlist")
        instance = reader.take("name")
        reader.take("mark", "(")
        pins = {}
        while reader.peek() != ("mark", ")"):
            reader.take("mark", ".")
            pin = reader.take("name")
            reader.take("mark", "(")
            net = None if reader.peek() == ("mark", ")") else reader.net()
            reader.take("mark", ")")
            if pin in pins:
                raise NetlistError(f"{instance}: pin {pin} is connected twice")
            pins[pin] = net
            if reader.peek() == ("mark", ","):
                reader.take("mark", ",")
        reader.take("mark", ")")
        reader.take("mark", ";")
        instances.append((word, instance, pins))

    reader.take("name", "endmodule")
    if reader.peek()[0] != "end":
        raise NetlistError("more than one module: the netlist is not flat")
    return module, nets, instances


def node_names(nets):
    """SPICE node of every net: the port's own name, or a cleaned-up internal name."""
    nodes, taken = {}, set(INPUTS + OUTPUTS + SUPPLIES)
    for net, kind in nets.items():
        if kind != "wire":
            if net not in PORTS or PORTS[net][0] != kind:
                raise NetlistError(f"port {net} ({kind}) is not one of the logic's ports")
            nodes[net] = PORTS[net][1]
    missing = sorted(set(PORTS) - set(nodes))
    if missing:
        raise NetlistError(f"ports missing from the netlist: {', '.join(missing)}")
    for net, kind in nets.items():
        if kind == "wire":
            base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
            node, count = base, 1
            while node.upper() in taken:
                count += 1
                node = f"{base}_{count}"
            taken.add(node.upper())
            nodes[net] = node
    return nodes


def instance_lines(instances, nodes, library):
    """One SPICE line a cell in the kit's pin order, and the instance count of each cell."""
    lines, names, counts = [], set(), Counter()

    for cell, instance, pins in instances:
        if cell not in library:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit's SPICE library")
        order = library[cell]
        unknown = sorted(set(pins) - set(order) | set(pins) & set(SUPPLIES))
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no signal pin {', '.join(unknown)}")
        name = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if name.upper() in names:
            raise NetlistError(f"instance name {name} is used twice")
        names.add(name.upper())

        # pins in the kit's order, power last as the kit has it
        connections = []
        for pin in order:
            if pin in SUPPLIES:
                connections.append(pin)
            elif pin not in pins:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is not connected")
            elif pins[pin] is None:
                if pin not in OPEN_PINS:
                    raise NetlistError(f"{instance}: pin {pin} of {cell} is left open")
                connections.append(f"open_{name}_{pin}")
            elif pins[pin] not in nodes:
                raise NetlistError(f"{instance}: net {pins[pin]} is not declared")
            else:
                connections.append(nodes[pins[pin]])
        lines.append(" ".join([name] + connections + [cell]))
        counts[cell] += 1
    return lines, counts


def convert(verilog, library):
    """SPICE text of the netlist, and the instance count of each cell."""
    _, nets, instances = parse(verilog)
    lines, counts = instance_lines(instances, node_names(nets), library)
    if not lines:
        raise NetlistError("the netlist has no cells")
    header = [f"* channel logic on sg13g2 standard cells, {sum(counts.values())} cells",
              f".subckt {SUBCIRCUIT} " + " ".join(INPUTS + OUTPUTS + SUPPLIES)]
    return "\n".join(header + lines + [f".ends {SUBCIRCUIT}", ""]), counts


def main(argv):
    if len(argv) != 4:
        raise NetlistError("usage: python3 -m hemistep.netlist NETLIST.v CELLS.spice OUTPUT.spice")
    verilog, cells, output = (Path(name) for name in argv[1:])
    text, counts = convert(verilog.read_text(), cell_pins(cells.read_text()))

    # written under a temporary name so that a failed build leaves no netlist
    partial = output.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(output)

    sequential = sum(count for cell, count in counts.items() if SEQUENTIAL.match(cell))
    print(f"netlist: {sum(counts.values())} cells, {sequential} flip-flops and latches, in {output}")
    print("netlist: " + ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items())))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (NetlistError, OSError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        sys.exit(1)
