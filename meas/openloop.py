"""Open-loop copy of the bitcell for its butterfly (hold SNM) bench.

Reads the xschem netlist of bitcell8t (build/xschem/bitcell8t.spice) and writes
a subcircuit bitcell8t_open in which the gates of the two core inverters leave
the loop for two new input ports: the inverter that drives Q takes its input
from QBIN instead of QB, the one that drives QB from QIN instead of Q. Every
device keeps its name, its model, its sizes and its other connections (the
read stack's MRD stays on Q, as a load of the inverter that drives it), so that
each keeps its own mismatch draw.

    python3 -m meas.openloop build/xschem/bitcell8t.spice build/bench/bitcell8t_open.spice

It maps only the topology it knows, the 8T cell, and fails (OpenLoopError,
exit 1) on anything else: a missing or extra device, a device that is not a
kit low-voltage MOS, other ports, or inverters that are not cross-coupled on
Q and QB.
"""

import sys
from pathlib import Path

CELL = "bitcell8t"
OPEN = "bitcell8t_open"
PORTS = ["WBL", "WBLB", "WWL", "RWL", "LBL", "VDD", "VSS"]
OPEN_PORTS = PORTS + ["QBIN", "QIN", "Q", "QB"]
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


class OpenLoopError(Exception):
    """The netlist cannot be mapped onto the 8T cell."""


class Device:
    """One X line: name, drain, gate, source, bulk, model and the rest as written."""

    def __init__(self, words, number):
        if len(words) < 6:
            raise OpenLoopError(f"line {number}: a device needs four nodes and a model: {' '.join(words)}")
        self.name = words[0]
        self.d, self.g, self.s, self.b = (word.upper() for word in words[1:5])
        self.model = words[5].lower()
        self.params = words[6:]
        if self.model not in (NMOS, PMOS):
            raise OpenLoopError(f"line {number}: {self.name} is a {words[5]}, not a kit low-voltage MOS")
        if any("=" not in word for word in self.params):
            raise OpenLoopError(f"line {number}: {self.name} has a parameter that is not name=value")

    def line(self, gate=None):
        nodes = [self.d, gate or self.g, self.s, self.b]
        return " ".join([self.name, *nodes, self.model, *self.params])


def _logical_lines(text):
    """(number, words) of each line with its + continuations joined; comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise OpenLoopError(f"line {number}: a continuation with nothing before it")
            joined[-1][1].extend(line[1:].split())
            continue
        joined.append((number, line.split()))
    return joined


def read_cell(text):
    """The bitcell8t subcircuit's devices, by name."""
    devices, inside, seen = {}, False, False
    for number, words in _logical_lines(text):
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1].lower() != CELL:
                raise OpenLoopError(f"line {number}: a subcircuit other than {CELL}: {' '.join(words[:2])}")
            if seen:
                raise OpenLoopError(f"line {number}: a second .subckt {CELL}")
            ports = [word.upper() for word in words[2:]]
            if ports != PORTS:
                raise OpenLoopError(f"line {number}: ports {ports}, not {PORTS}")
            inside = seen = True
        elif head == ".ends":
            if not inside:
                raise OpenLoopError(f"line {number}: .ends outside the subcircuit")
            inside = False
        elif not inside:
            raise OpenLoopError(f"line {number}: {words[0]} outside .subckt {CELL}")
        elif head.startswith("x"):
            device = Device(words, number)
            if device.name.upper() in devices:
                raise OpenLoopError(f"line {number}: {device.name} appears twice")
            devices[device.name.upper()] = device
        else:
            raise OpenLoopError(f"line {number}: {words[0]} is not a device this tool maps")
    if not seen:
        raise OpenLoopError(f"no .subckt {CELL}")
    if inside:
        raise OpenLoopError(f".subckt {CELL} has no .ends")
    return devices


def _one(devices, what, test):
    found = [device for device in devices if test(device)]
    if len(found) != 1:
        names = [device.name for device in found]
        raise OpenLoopError(f"{len(found)} devices are {what} ({names}); the 8T cell has one")
    return found[0]


def map_cell(devices):
    """{role: device} for the 8T cell's eight devices, or OpenLoopError."""
    cell = list(devices.values())
    nmos = lambda d: d.model == NMOS and d.b == "VSS"
    pmos = lambda d: d.model == PMOS and d.b == "VDD"
    roles = {
        "pull-up of Q": _one(cell, "a pull-up of Q gated by QB", lambda d: pmos(d) and d.s == "VDD" and d.d == "Q" and d.g == "QB"),
        "pull-down of Q": _one(cell, "a pull-down of Q gated by QB", lambda d: nmos(d) and d.s == "VSS" and d.d == "Q" and d.g == "QB"),
        "pull-up of QB": _one(cell, "a pull-up of QB gated by Q", lambda d: pmos(d) and d.s == "VDD" and d.d == "QB" and d.g == "Q"),
        "pull-down of QB": _one(cell, "a pull-down of QB gated by Q", lambda d: nmos(d) and d.s == "VSS" and d.d == "QB" and d.g == "Q"),
        "access of Q": _one(cell, "a write access WBL-Q gated by WWL", lambda d: nmos(d) and d.g == "WWL" and {d.d, d.s} == {"WBL", "Q"}),
        "access of QB": _one(cell, "a write access WBLB-QB gated by WWL", lambda d: nmos(d) and d.g == "WWL" and {d.d, d.s} == {"WBLB", "QB"}),
    }
    read_drive = _one(cell, "a read driver gated by Q on VSS", lambda d: nmos(d) and d.g == "Q" and d.s == "VSS" and d.d not in ("Q", "QB"))
    roles["read driver"] = read_drive
    roles["read access"] = _one(cell, "a read access LBL gated by RWL in series with the read driver",
                                lambda d: nmos(d) and d.g == "RWL" and {d.d, d.s} == {"LBL", read_drive.d})
    extra = [device.name for device in cell if device not in roles.values()]
    if extra:
        raise OpenLoopError(f"devices the 8T cell does not have: {extra}")
    if read_drive.d in PORTS:
        raise OpenLoopError(f"the read stack's middle node is the port {read_drive.d}")
    return roles


def open_loop(text, source="the netlist"):
    """The text of .subckt bitcell8t_open from the text of the bitcell8t netlist."""
    devices = read_cell(text)
    roles = map_cell(devices)
    new_gate = {
        roles["pull-up of Q"].name: "QBIN",
        roles["pull-down of Q"].name: "QBIN",
        roles["pull-up of QB"].name: "QIN",
        roles["pull-down of QB"].name: "QIN",
    }
    lines = [
        f"* {OPEN}: generated by meas/openloop.py from {source}; do not edit.",
        "* The core inverters' gates are cut from the loop: the inverter that drives Q",
        "* takes QBIN, the one that drives QB takes QIN; all devices else as in the cell.",
        f".subckt {OPEN} {' '.join(OPEN_PORTS)}",
    ]
    lines += [device.line(new_gate.get(device.name)) for device in devices.values()]
    lines.append(f".ends {OPEN}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m meas.openloop CELL_NETLIST OPEN_NETLIST", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        if not source.is_file():
            raise OpenLoopError("no such netlist")
        text = open_loop(source.read_text(), source=str(source))
    except OpenLoopError as error:
        print(f"openloop: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
