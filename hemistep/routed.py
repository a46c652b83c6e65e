"""SPICE netlist of the routed channel logic, with the net capacitances of the flow's SPEF."""

import re
import sys
from collections import Counter
from pathlib import Path

from hemistep.netlist import (INPUTS, OUTPUTS, SEQUENTIAL, SUBCIRCUIT, SUPPLIES, NetlistError, cell_pins,
                              instance_lines, node_names, parse)

PINS_SUBCIRCUIT = "hs_logic_pins"
UNITS_FF = {"FF": 1.0, "PF": 1000.0}


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def spef_nets(text):
    """({net: total capacitance in fF}, {(instance, pin): 'I', 'O' or 'B'}) of a SPEF file.

    Each net's total is checked against the sum of its *CAP entries, ground and coupling.
    """
    lines = [line.split("//")[0].strip() for line in text.splitlines()]
    lines = [line for line in lines if line]
    if not lines or lines[0].split()[0] != "*SPEF":
        raise NetlistError("the wiring file does not start with *SPEF")

    # header
    scale, names, delimiter = None, {}, ":"
    for line in lines:
        words = line.split()
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in UNITS_FF:
                raise NetlistError(f"cannot read the capacitance unit {line!r}")
            scale = float(words[1]) * UNITS_FF[words[2].upper()]
        elif words[0] == "*DELIMITER" and len(words) == 2:
            delimiter = words[1]
        elif words[0] == "*D_NET":
            break
    if scale is None:
        raise NetlistError("the wiring file gives no *C_UNIT")

    # name map
    in_map = False
    for line in lines:
        words = line.split()
        if words[0] == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", words[0]):
            if len(words) != 2:
                raise NetlistError(f"cannot read the name map line {line!r}")
            names[words[0]] = unescape(words[1])
        elif in_map:
            break

    def name(word):
        if word.startswith("*"):
            if word not in names:
                raise NetlistError(f"{word} is not in the name map")
            return names[word]
        return unescape(word)

    # nets
    totals, directions = {}, {}
    net, section, summed = None, None, 0.0
    for line in lines:
        words = line.split()
        if words[0] == "*D_NET":
            if net is not None:
                raise NetlistError(f"net {net} has no *END")
            if len(words) != 3:
                raise NetlistError(f"cannot read {line!r}")
            net, section, summed = name(words[1]), None, 0.0
            if net in totals:
                raise NetlistError(f"net {net} is given twice")
            try:
                totals[net] = float(words[2]) * scale
            except ValueError:
                raise NetlistError(f"cannot read the capacitance of {net}") from None
        elif words[0] == "*END":
            if net is None:
                raise NetlistError("*END outside a net")
            if abs(summed * scale - totals[net]) > 1e-3 * max(totals[net], 1e-3):
                raise NetlistError(f"net {net}: its capacitances add up to {summed * scale:.4f} fF, "
                                   f"not its total of {totals[net]:.4f} fF")
            net = None
        elif net is None:
            continue
        elif words[0] in ("*CONN", "*CAP", "*RES", "*INDUC"):
            section = words[0]
        elif section == "*CONN" and words[0] in ("*I", "*P"):
            if len(words) < 3 or words[2] not in ("I", "O", "B"):
                raise NetlistError(f"net {net}: cannot read the connection {line!r}")
            if words[0] == "*I":
                instance, _, pin = words[1].rpartition(delimiter)
                if not instance:
                    raise NetlistError(f"net {net}: {words[1]} names no instance pin")
                directions[(name(instance), unescape(pin))] = words[2]
        elif section == "*CAP":
            if len(words) not in (3, 4):
                raise NetlistError(f"net {net}: cannot read the capacitance {line!r}")
            try:
                summed += float(words[-1])
            except ValueError:
                raise NetlistError(f"net {net}: cannot read the capacitance {line!r}") from None
        elif section in ("*RES", "*INDUC"):
            continue
        else:
            raise NetlistError(f"net {net}: cannot read {line!r}")
    if net is not None:
        raise NetlistError(f"the wiring file ends inside net {net}")
    if not totals:
        raise NetlistError("the wiring file holds no nets")
    return totals, directions


def def_components(text):
    """({instance: cell} of the layout, set of instances on a signal net)."""
    match = re.search(r"^\s*COMPONENTS\s+\d+\s*;(.*?)^\s*END COMPONENTS", text, re.S | re.M)
    if not match:
        raise NetlistError("the layout has no COMPONENTS section")
    components = {}
    for entry in match.group(1).split(";"):
        words = entry.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise NetlistError(f"cannot read the component {entry.strip()!r}")
        components[unescape(words[1])] = words[2]

    match = re.search(r"^\s*NETS\s+\d+\s*;(.*?)^\s*END NETS", text, re.S | re.M)
    if not match:
        raise NetlistError("the layout has no NETS section")
    connected = {unescape(instance) for instance, _ in re.findall(r"\(\s*(\S+)\s+(\S+)", match.group(1))
                 if instance != "PIN"}
    return components, connected


def convert(verilog, layout, wiring, library):
    """SPICE text of both subcircuits, the instance count of each cell, the dropped cells and the wiring in fF."""
    joins = []
    _, nets, instances = parse(verilog, joins)
    nodes = node_names(nets)
    totals, directions = spef_nets(wiring)

    # An output port assigned from another net is a second pin of that net in the layout.
    aliases = {}
    for target, source in joins:
        if nets.get(target) != "output" or source not in nets or target in aliases:
            raise NetlistError(f"cannot join {target} to {source}: only an output port can copy a net, once")
        aliases[target] = source
    while any(source in aliases for source in aliases.values()):
        aliases = {target: aliases.get(source, source) for target, source in aliases.items()}

    # cells of the layout that the netlist leaves out
    components, connected = def_components(layout)
    placed = {instance for _, instance, _ in instances}
    missing = sorted(placed - set(components))
    if missing:
        raise NetlistError(f"cells of the netlist not in the layout: {', '.join(missing[:5])}")
    dropped = Counter()
    for instance in sorted(set(components) - placed):
        if instance in connected:
            raise NetlistError(f"{instance} ({components[instance]}) sits on a signal net in the layout "
                               "but is not in the netlist")
        dropped[components[instance]] += 1

    # nets on both sides
    used = {net for _, _, pins in instances for net in pins.values() if net is not None}
    used |= {net for net, kind in nets.items() if kind != "wire"}
    used -= set(aliases)
    only_netlist = sorted(used - set(totals))
    only_wiring = sorted(set(totals) - set(nets))
    if only_netlist:
        raise NetlistError(f"nets of the netlist missing from the wiring: {', '.join(only_netlist[:5])}")
    if only_wiring:
        raise NetlistError(f"nets of the wiring missing from the netlist: {', '.join(only_wiring[:5])}")

    lines, counts = instance_lines(instances, nodes, library)
    if not lines:
        raise NetlistError("the netlist has no cells")
    capacitors = [f"C{nodes[net]} {nodes[net]} VSS {totals[net]:.5g}f" for net in sorted(used, key=nodes.get)]
    shorts = [f"V{nodes[target]} {nodes[target]} {nodes[source]} 0" for target, source in sorted(aliases.items())]
    wire_ff = sum(totals[net] for net in used)

    # load of the input ports: their wiring and every cell with an input on them
    port_nets = {net: nodes[net] for net, kind in nets.items() if kind == "input"}
    loads, private = [], {**port_nets, "": "VSS"}
    for cell, instance, pins in instances:
        if not any(net in port_nets for net in pins.values()):
            continue
        tied = {}
        for pin, net in pins.items():
            direction = directions.get((instance, pin))
            if net is None:
                tied[pin] = None
            elif direction is None:
                raise NetlistError(f"{instance}: pin {pin} is not in the wiring's connections")
            elif net in port_nets and direction == "I":
                tied[pin] = net
            elif net in port_nets:
                raise NetlistError(f"{instance}: pin {pin} drives the input port {nodes[net]}")
            elif direction == "I":
                tied[pin] = ""
            else:
                node = f"p_{re.sub(r'[^A-Za-z0-9_]', '_', instance)}_{pin}"
                private[node] = node
                tied[pin] = node
        loads.append((cell, instance, tied))
    pin_lines, _ = instance_lines(loads, private, library)
    pin_capacitors = [f"C{node} {node} VSS {totals[net]:.5g}f" for net, node in sorted(port_nets.items(),
                                                                                         key=lambda item: item[1])]

    cells = sum(counts.values())
    text = "\n".join(
        [f"* channel logic routed by ORFS on sg13g2 standard cells, {cells} cells, {wire_ff:.1f} fF of wiring",
         "* written by hemistep.routed from the flow's netlist, DEF and SPEF",
         "",
         f".subckt {SUBCIRCUIT} " + " ".join(INPUTS + OUTPUTS + SUPPLIES)]
        + lines
        + ["", "* Each net's total capacitance in the SPEF, to ground and coupling alike, lumped to VSS"]
        + capacitors
        + (["", "* Output ports that share one net in the layout, joined by 0 V sources"] + shorts if shorts else [])
        + [f".ends {SUBCIRCUIT}",
           "",
           "* Load of the input ports: each port net's capacitance and every cell with an input on it,",
           "* its other inputs on VSS and its outputs on nodes of their own",
           f".subckt {PINS_SUBCIRCUIT} " + " ".join(INPUTS + SUPPLIES)]
        + pin_lines + pin_capacitors
        + [f".ends {PINS_SUBCIRCUIT}", ""])
    return text, counts, dropped, wire_ff


def main(argv):
    if len(argv) != 6:
        raise NetlistError("usage: python3 -m hemistep.routed NETLIST.v LAYOUT.def WIRING.spef CELLS.spice OUTPUT.spice")
    verilog, layout, wiring, cells, output = (Path(name) for name in argv[1:])
    text, counts, dropped, wire_ff = convert(verilog.read_text(), layout.read_text(), wiring.read_text(),
                                             cell_pins(cells.read_text()))

    # written under a temporary name so that a failed build leaves no netlist
    partial = output.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(output)

    sequential = sum(count for cell, count in counts.items() if SEQUENTIAL.match(cell))
    print(f"routed: {sum(counts.values())} cells, {sequential} flip-flops, latches and clock gates, "
          f"{wire_ff:.1f} fF of wiring, in {output}")
    print("routed: " + ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items())))
    if dropped:
        print("routed: left out, on no signal net: " + ", ".join(f"{count} {cell}"
                                                                 for cell, count in sorted(dropped.items())))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (NetlistError, OSError) as error:
        print(f"routed: {error}", file=sys.stderr)
        sys.exit(1)
