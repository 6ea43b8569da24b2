#!/usr/bin/env python3
"""Convert a Yosys JSON netlist on kit standard cells into a SPICE subcircuit.

Usage:
    python3 syn/to_spice.py NETLIST.json CELLS.spice TOP "PORT ..." OUT.spice

NETLIST.json is Yosys' write_json of the mapped design; CELLS.spice is the
kit's standard-cell SPICE, whose `.subckt` lines give each cell's port order
(outputs first, supplies last); TOP is the module; the fourth argument is
the order of the subcircuit's ports, by bus name (a bus is written bit by
bit, lowest index first, as NAME0 NAME1 ...). VDD and VSS follow them.

Every connection is mapped by port name, never by position (the kit's
Verilog has no supply pins, and its port order can differ from the SPICE
one). The conversion fails, and writes nothing, on anything it can't map
exactly: a cell that the kit's SPICE lacks, a cell port left unconnected or
unknown to the kit, a constant that no tie cell drives, a net that nothing
drives, a port missing from the order or an output that is another port.
"""

import json
import re
import sys

SUPPLIES = ("VDD", "VSS")


class ConversionError(Exception):
    """The netlist can't be converted exactly."""


def read_subckt_ports(path):
    """Port lists of every `.subckt` in a SPICE file, by cell name."""
    ports = {}
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as err:
        raise ConversionError(f"can't read cell SPICE {path}: {err}") from err
    # Join continuation lines first.
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ConversionError(f"{path}: .subckt line without a name")
            pins = [w for w in words[2:] if "=" not in w]
            ports[words[1]] = pins
    if not ports:
        raise ConversionError(f"{path}: no .subckt found")
    return ports


def read_module(path, top):
    """The TOP module of a Yosys JSON netlist."""
    try:
        with open(path) as fh:
            data = json.load(fh)
    except OSError as err:
        raise ConversionError(f"can't read netlist {path}: {err}") from err
    except json.JSONDecodeError as err:
        raise ConversionError(f"{path} is not valid JSON: {err}") from err
    try:
        mod = data["modules"][top]
        mod["ports"], mod["cells"]  # noqa: B018 - both must be present
    except (KeyError, TypeError) as err:
        raise ConversionError(f"{path}: no module {top} with ports and cells") from err
    return mod


def safe_name(name):
    """A SPICE node or instance name made of letters, digits and '_'."""
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def bit_index_names(name, port):
    """Flat names of a bus's bits, in the order of its `bits` list (LSB first)."""
    bits = port["bits"]
    if len(bits) == 1 and "offset" not in port:
        return [name]
    offset = int(port.get("offset", 0))
    width = len(bits)
    if port.get("upto"):
        return [f"{name}{offset + width - 1 - i}" for i in range(width)]
    return [f"{name}{offset + i}" for i in range(width)]


def convert(mod, cell_ports, top, order):
    """Return the SPICE text of the subcircuit, or raise ConversionError."""
    ports = mod["ports"]
    if sorted(order) != sorted(ports) or len(set(order)) != len(order):
        missing = sorted(set(ports) - set(order))
        extra = sorted(set(order) - set(ports))
        raise ConversionError(
            f"port order does not match the module's ports "
            f"(missing {missing}, unknown {extra}, or repeated)")
    for sup in SUPPLIES:
        if sup in ports:
            raise ConversionError(f"the module has a port named {sup}")

    names = {}          # bit -> node name
    taken = {}          # lower-case node name -> bit (ngspice ignores case)
    inputs = set()
    flat_ports = []

    def claim(bit, node):
        key = node.lower()
        if key in taken or key in (s.lower() for s in SUPPLIES):
            return False
        taken[key] = bit
        names[bit] = node
        return True

    for pname in order:
        port = ports[pname]
        direction = port.get("direction")
        if direction not in ("input", "output"):
            raise ConversionError(f"port {pname}: direction {direction!r} not supported")
        for bit, node in zip(port["bits"], bit_index_names(pname, port)):
            if not isinstance(bit, int):
                raise ConversionError(
                    f"port bit {node} is the constant {bit!r}: no cell drives it")
            if bit in names:
                raise ConversionError(
                    f"port bit {node} is the same net as {names[bit]}: SPICE can't join two ports")
            if not claim(bit, safe_name(node)):
                raise ConversionError(f"port name {node} is not unique in SPICE")
            if direction == "input":
                inputs.add(bit)
            flat_ports.append(names[bit])

    # Internal nets: public names where unique, n<bit> otherwise.
    for nname, net in mod.get("netnames", {}).items():
        if net.get("hide_name", 1):
            continue
        bits = net["bits"]
        labels = ([nname] if len(bits) == 1
                  else bit_index_names(nname, net))
        for bit, label in zip(bits, labels):
            if isinstance(bit, int) and bit not in names:
                claim(bit, safe_name(label))

    def node(bit, where):
        if not isinstance(bit, int):
            raise ConversionError(f"{where} is tied to the constant {bit!r}: use a tie cell")
        if bit not in names:
            fallback = f"n{bit}"
            if not claim(bit, fallback):
                raise ConversionError(f"net name {fallback} is not unique")
        return names[bit]

    drivers = {}
    loads = []
    lines = []
    inst_taken = set()
    for index, (cname, cell) in enumerate(mod["cells"].items(), start=1):
        ctype = cell.get("type")
        if ctype not in cell_ports:
            raise ConversionError(f"cell {cname}: type {ctype} is not in the kit's SPICE")
        conns = cell.get("connections", {})
        dirs = cell.get("port_directions", {})
        spice_pins = cell_ports[ctype]
        signal_pins = [p for p in spice_pins if p not in SUPPLIES]
        unknown = sorted(set(conns) - set(signal_pins))
        if unknown:
            raise ConversionError(f"cell {cname} ({ctype}): ports {unknown} are not in the kit's SPICE")
        inst = ("X" + safe_name(cname)) if not cell.get("hide_name", 1) else f"X{index}"
        if inst.lower() in inst_taken:
            inst = f"X{index}"
        if inst.lower() in inst_taken:
            raise ConversionError(f"instance name {inst} is not unique")
        inst_taken.add(inst.lower())
        nodes = []
        for pin in spice_pins:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            if pin not in conns:
                raise ConversionError(f"cell {cname} ({ctype}): port {pin} is not connected")
            bits = conns[pin]
            if len(bits) != 1:
                raise ConversionError(f"cell {cname} ({ctype}): port {pin} has {len(bits)} bits")
            where = f"cell {cname} ({ctype}) port {pin}"
            nodes.append(node(bits[0], where))
            direction = dirs.get(pin)
            if direction == "output":
                bit = bits[0]
                if bit in drivers or bit in inputs:
                    raise ConversionError(f"net {names[bit]} has more than one driver")
                drivers[bit] = cname
            elif direction == "input":
                loads.append((bits[0], where))
            else:
                raise ConversionError(f"{where}: no direction in the netlist")
        lines.append(" ".join([inst] + nodes + [ctype]))

    for bit, where in loads:
        if bit not in drivers and bit not in inputs:
            raise ConversionError(f"{where}: net {names[bit]} is driven by nothing")
    for pname in order:
        port = ports[pname]
        if port["direction"] == "output":
            for bit in port["bits"]:
                if bit not in drivers:
                    raise ConversionError(f"output {names[bit]} is driven by no cell")

    head = [f".subckt {top}"]
    out = []
    width = len(head[0])
    for pin in flat_ports + list(SUPPLIES):
        if width + len(pin) + 1 > 78:
            out.append(" ".join(head))
            head = ["+"]
            width = 1
        head.append(pin)
        width += len(pin) + 1
    out.append(" ".join(head))
    return "\n".join(out + lines + [f".ends {top}"]) + "\n"


def main(argv):
    if len(argv) != 6:
        sys.stderr.write(__doc__)
        return 2
    json_path, cells_path, top, order_text, out_path = argv[1:]
    try:
        mod = read_module(json_path, top)
        cell_ports = read_subckt_ports(cells_path)
        body = convert(mod, cell_ports, top, order_text.split())
    except ConversionError as err:
        sys.stderr.write(f"to_spice: {err}\n")
        return 1
    ncells = sum(1 for line in body.splitlines() if line.startswith("X"))
    header = (
        f"* {top}: GENERATED by syn/to_spice.py from {json_path} (Yosys, kit sg13g2 "
        f"standard cells); do not edit, never committed.\n"
        f"* {ncells} kit cell instances; ports as flat bits, then VDD VSS.\n")
    with open(out_path, "w") as fh:
        fh.write(header + body)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
