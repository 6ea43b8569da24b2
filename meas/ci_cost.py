"""The cost of every ngspice simulation in one CI run, as a Markdown table.

    python3 -m meas.ci_cost [--blocks DECK TOP] build/signoff/swakeep build/signoff/column > doc/ci-cost.md

Each argument is a configuration's folder of a signoff run. A simulation is a
folder that holds run.sp and run.log: spec/BENCH/RUN/ (RUN is the corner,
its parameters and the sample), the folders that a command bench such as the
model bench runs its own ngspice jobs in (spec/model/CORNER/JOB/), and the
same under faults/FAULT/run/ (a fault that ran only layout checks, or whose
patch did not apply, simulated nothing and has no row). One row a simulation:

- wall time: run.log's last change less its birth (the file system's
  creation time, from GNU stat): ngspice's output opens the log when the run
  starts and closes it when it ends. run.sp is no start mark: signoff writes
  the decks of queued runs before a core is free;
- CPU time, Newton iterations and time points: ngspice's rusage lines
  (Total analysis time, Total iterations, Transient timepoints), which every
  deck prints at the end of its control block;
- MOS: the kit MOS instances (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos,
  sg13_hv_pmos) under the deck's top level, counted through its subcircuit
  hierarchy and every file that it includes. The kit's model libraries
  (.lib) are read only for the names that they define: their subcircuits
  are leaves, and a MOS leaf counts one.

With --blocks DECK TOP, a last table counts the MOS of subcircuit TOP in
DECK by the blocks that it instantiates.

The sum is in CPU-minutes: each run has one thread, so a run's wall time is
the core's time it takes; the analysis time's sum is printed beside it. A
folder that is missing, a log without its rusage lines or with a garbled
one, a deck that includes a missing file or calls an undefined subcircuit,
raises CostError: no row is ever a zero.
"""

import re
import subprocess
import sys
from pathlib import Path

KIT_MOS = frozenset({"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"})
RUSAGE = {
    "cpu_s": re.compile(r"^Total analysis time \(seconds\) = (.*)$", re.M),
    "iterations": re.compile(r"^Total iterations = (.*)$", re.M),
    "points": re.compile(r"^Transient timepoints = (.*)$", re.M),
}
DEPTH = 40
# an estimate beside the measured times: a kit MOS (PSP 103) costs about 8.5 us a Newton iteration here
US_PER_MOS_ITERATION = 8.5


class CostError(Exception):
    """A simulation's cost could not be read from its folder."""


def rusage(log_text, where="log", transient=True):
    """{cpu_s, iterations, points} from one ngspice log; each line exactly once, a number. A run
    with no transient (transient=False: its deck has no .tran) may lack the time points: points
    is then None."""
    found = {}
    for key, pattern in RUSAGE.items():
        values = pattern.findall(log_text)
        if key == "points" and not transient and not values:
            found[key] = None
            continue
        if len(values) != 1:
            raise CostError(f"{where}: {len(values)} rusage lines for {key}, not one")
        text = values[0].strip()
        try:
            value = float(text) if key == "cpu_s" else int(text)
        except ValueError:
            raise CostError(f"{where}: rusage {key} = {text!r} is not a number") from None
        if value < 0:
            raise CostError(f"{where}: rusage {key} = {value} is negative")
        found[key] = value
    return found


def born(path):
    """A file's birth time in seconds (GNU stat %W); a file system that keeps none fails."""
    try:
        done = subprocess.run(["stat", "-c", "%.9W", str(path)], capture_output=True, text=True, check=True)
        value = float(done.stdout.strip())
    except (OSError, subprocess.CalledProcessError, ValueError):
        raise CostError(f"{path}: no birth time (GNU stat %W)") from None
    if not value > 0:
        raise CostError(f"{path}: the file system keeps no birth time")
    return value


def logical_lines(text):
    """Netlist lines with continuations joined, comments and control blocks dropped, braces emptied."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".control"):
            control = True
            continue
        if low.startswith(".endc"):
            control = False
            continue
        if control:
            continue
        line = re.split(r"\s;|\s\$\s", line)[0]
        if line.startswith("+"):
            if not lines:
                raise CostError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\{[^{}]*\}", "{}", line) for line in lines]


class Netlist:
    """The subcircuits and top-level instances of a deck and all that it includes."""

    def __init__(self):
        self.subckts = {}       # name -> list of instance targets
        self.leaves = set()     # names defined in the kit's model libraries
        self.top = []
        self.scanned = set()

    def read(self, path, into=None, depth=0):
        path = Path(path)
        if depth > DEPTH:
            raise CostError(f"{path}: includes nest deeper than {DEPTH}")
        if not path.is_file():
            raise CostError(f"{path}: included file is missing")
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise CostError(f"{path}: unreadable ({error})") from None
        body = self.top if into is None else into
        current = None
        for line in logical_lines(text):
            words = line.split()
            key = words[0].lower()
            if key in (".include", ".inc"):
                if len(words) < 2:
                    raise CostError(f"{path}: .include without a file")
                target = self.resolve(path, words[1])
                self.read(target, body if current is None else self.subckts[current], depth + 1)
            elif key == ".lib":
                if len(words) >= 2:
                    self.scan_library(self.resolve(path, words[1]), depth + 1)
            elif key == ".subckt":
                if current is not None:
                    raise CostError(f"{path}: .subckt {words[1]} inside .subckt {current}")
                if len(words) < 2:
                    raise CostError(f"{path}: .subckt without a name")
                current = words[1].lower()
                if current in self.subckts:
                    raise CostError(f"{path}: .subckt {current} is defined twice")
                self.subckts[current] = []
            elif key == ".ends":
                if current is None:
                    raise CostError(f"{path}: .ends without .subckt")
                current = None
            elif key[0] in "xm":
                target = instance_target(words, path)
                (body if current is None else self.subckts[current]).append(target)
        if current is not None:
            raise CostError(f"{path}: .subckt {current} has no .ends")

    @staticmethod
    def resolve(path, name):
        name = name.strip("'\"")
        target = Path(name)
        return target if target.is_absolute() else path.parent / target

    def scan_library(self, path, depth):
        """Names of the subcircuits that a model library and its own includes define."""
        if depth > DEPTH:
            raise CostError(f"{path}: library includes nest deeper than {DEPTH}")
        path = Path(path).resolve()
        if path in self.scanned:
            return
        if not path.is_file():
            raise CostError(f"{path}: model library is missing")
        self.scanned.add(path)
        for line in logical_lines(path.read_text(errors="replace")):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt" and len(words) > 1:
                self.leaves.add(words[1].lower())
            elif key in (".include", ".inc", ".lib") and len(words) > 1 and not words[1].startswith("{"):
                target = self.resolve(path, words[1])
                if target.is_file():
                    self.scan_library(target, depth + 1)

    def mos(self):
        """The kit MOS instances under the top level."""
        memo = {}

        def count(name, stack):
            if name in KIT_MOS:
                return 1
            if name in memo:
                return memo[name]
            if name in stack:
                raise CostError(f"subcircuit {name} instantiates itself")
            if name not in self.subckts:
                if name in self.leaves:
                    return 0
                raise CostError(f"subcircuit {name} is not defined")
            memo[name] = sum(count(target, stack | {name}) for target in self.subckts[name])
            return memo[name]

        self.memo = memo
        return sum(count(target, frozenset()) for target in self.top)

    def blocks(self, name):
        """[(block, instances, MOS each)] of the instances inside subcircuit NAME, in name order."""
        name = name.lower()
        if name not in self.subckts:
            raise CostError(f"subcircuit {name} is not defined")
        self.mos()
        found = {}
        for target in self.subckts[name]:
            found[target] = found.get(target, 0) + 1
        return [(target, n, 1 if target in KIT_MOS else self.memo.get(target, 0)) for target, n in sorted(found.items())]


def instance_target(words, path):
    """The subcircuit or model that an X or M line names: its last word that is not name=value."""
    plain = [word for word in words[1:] if "=" not in word]
    if words[0][0].lower() == "m":
        if len(plain) < 5:
            raise CostError(f"{path}: MOS line {' '.join(words)!r} has no model")
        return plain[4].lower()
    if len(plain) < 1:
        raise CostError(f"{path}: instance {words[0]} names no subcircuit")
    return plain[-1].lower()


def mos_count(deck):
    netlist = Netlist()
    netlist.read(deck)
    return netlist.mos()


def block_table(deck, top):
    """Markdown rows of the MOS count of subcircuit TOP by block, from one simulated deck."""
    netlist = Netlist()
    netlist.read(deck)
    rows = netlist.blocks(top)
    if not any(each for _, _, each in rows):
        raise CostError(f"{deck}: subcircuit {top} holds no MOS")
    out = ["| block | instances | MOS each | MOS |", "|---|---:|---:|---:|"]
    out += [f"| {block} | {n} | {each} | {n * each} |" for block, n, each in rows if each]
    out.append(f"| all | | | {sum(n * each for _, n, each in rows)} |")
    return out


def simulation(folder):
    """One row's numbers from a simulation folder."""
    folder = Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise CostError(f"{path}: missing")
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CostError(f"{log}: unreadable ({error})") from None
    transient = re.search(r"^\s*\.tran\b", deck.read_text(errors="replace"), re.M | re.I) is not None
    row = rusage(text, str(log), transient)
    row["wall_s"] = log.stat().st_mtime - born(log)
    if row["wall_s"] < 0:
        raise CostError(f"{log}: last changed before its birth: no wall time")
    row["mos"] = mos_count(deck)
    return row


def layout_only(fault):
    """True when a fault's rerun was limited to layout checks (signoff's --only =drc or =lvs), which
    simulate nothing; its command line (run.log.cmd) must say so."""
    command = fault / "run.log.cmd"
    if not command.is_file():
        return False
    match = re.search(r"--only\s+=?(\S+)", command.read_text())
    return bool(match) and set(match.group(1).lstrip("=").split(",")) <= {"drc", "lvs"}


def patch_failed(fault):
    """True when a fault's patch did not apply, so that nothing of it ran: its patch.log
    says that a hunk FAILED."""
    log = fault / "patch.log"
    return log.is_file() and re.search(r"\bhunks? FAILED\b", log.read_text()) is not None


def simulations(config):
    """[(bench, run, folder)] of one configuration's run folder, in name order."""
    config = Path(config)
    spec = config / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec}: missing")
    found = []
    roots = [("", spec)]
    faults = config / "faults"
    if faults.is_dir():
        for fault in sorted(faults.iterdir()):
            if fault.is_dir():
                if not (fault / "run" / "spec").is_dir():
                    if layout_only(fault) or patch_failed(fault):
                        continue
                    raise CostError(f"{fault}: no run/spec folder")
                roots.append((f"fault {fault.name}: ", fault / "run" / "spec"))
    for prefix, root in roots:
        for bench in sorted(path for path in root.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                if (run / "run.sp").exists():
                    found.append((prefix + bench.name, run.name, run))
                jobs = sorted(job for job in run.iterdir() if job.is_dir() and (job / "run.sp").exists())
                found += [(prefix + bench.name, f"{run.name} {job.name}", job) for job in jobs]
    return found


def table(configs, macro=None):
    """The Markdown text: a generated notice, one row a simulation, the sums; with MACRO = (deck,
    top), the MOS of subcircuit top in that deck by block."""
    rows = []
    for config in configs:
        name = Path(config).name
        for bench, run, folder in simulations(config):
            rows.append((name, bench, run, simulation(folder)))
    if not rows:
        raise CostError("no simulation found in " + ", ".join(str(config) for config in configs))
    out = ["Generated by meas/ci_cost.py (make ci-cost) from a CI run's " + ", ".join("/".join(Path(c).parts[-3:]) for c in configs) + "; do not edit.",
           "",
           "# Cost of the simulations of one CI run",
           "",
           "One row an ngspice run. Wall time: the run's log's last change less its birth (ngspice creates",
           "it as it starts). Analysis time, time points and Newton iterations: ngspice's rusage",
           "lines in the log. MOS: the kit MOS instances of the simulated netlist, through its subcircuits and",
           "includes. The last column is the estimate at 8.5 us a MOS and iteration, beside the measured times.",
           "",
           "| config | bench | run | wall s | analysis s | time points | iterations | MOS | MOS x iterations x 8.5 us, s |",
           "|---|---|---|---:|---:|---:|---:|---:|---:|"]
    for name, bench, run, row in rows:
        points = "-" if row["points"] is None else row["points"]
        out.append(f"| {name} | {bench} | {run} | {row['wall_s']:.0f} | {row['cpu_s']:.1f} | {points} | "
                   f"{row['iterations']} | {row['mos']} | {row['mos'] * row['iterations'] * US_PER_MOS_ITERATION * 1e-6:.0f} |")
    wall = sum(row["wall_s"] for *_, row in rows) / 60
    cpu = sum(row["cpu_s"] for *_, row in rows) / 60
    out += ["",
            f"{len(rows)} simulations: {wall:.1f} CPU-minutes (the sum of their wall times, one thread each); "
            f"{cpu:.1f} minutes of ngspice analysis time (rusage).",
            "", "By bench (CPU-minutes):", "",
            "| config | bench | runs | CPU-minutes |", "|---|---|---:|---:|"]
    benches = {}
    for name, bench, _, row in rows:
        entry = benches.setdefault((name, bench), [0, 0.0])
        entry[0] += 1
        entry[1] += row["wall_s"] / 60
    for (name, bench), (count, minutes) in sorted(benches.items(), key=lambda item: -item[1][1]):
        out.append(f"| {name} | {bench} | {count} | {minutes:.1f} |")
    if macro:
        deck, top = macro
        out += ["", f"MOS of {top} by block, in the deck of {'/'.join(Path(deck).parts[-4:])}:", ""]
        out += block_table(deck, top)
    return "\n".join(out) + "\n"


def main(argv):
    args, macro = argv[1:], None
    if len(args) >= 3 and args[0] == "--blocks":
        macro, args = (args[1], args[2]), args[3:]
    if not args:
        print("usage: python3 -m meas.ci_cost [--blocks DECK TOP] CONFIG_FOLDER...", file=sys.stderr)
        return 2
    try:
        text = table(args, macro)
    except CostError as error:
        print(f"ci_cost: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
