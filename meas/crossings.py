"""Table of the crossings: each bench's figures at each crossing (mk/crossings.mk).

    python3 -m meas.crossings OUT.md FOLDER --bench NAME ... --crossing Xn ... [--about TEXT]

For each bench and crossing it reads FOLDER/BENCH_Xn.log (the output of
`signoff sim FOLDER/crossings.toml BENCH --corner Xn`, ending with its exit
status) and the run folders FOLDER/BENCH_Xn/spec/BENCH/*/ (run.log, post.log),
and writes one Markdown table: a row per figure, a column per crossing. A
figure with a [[spec]] row in the configuration (FOLDER/crossings.toml and
what it includes) is compared with that row's limit, and a miss is marked.
A run that failed, left no log or printed a figure that is not a number shows
as FAILED with its reason and log; the script then exits non-zero.
"""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# The figures tabulated, as each bench's header or post script names them.
FIGURES = {
    "hold_snm": ["snm_mv", "snm_q0_mv", "snm_q1_mv"],
    "write": ["t_write_ns", "t_write0_ns", "t_write1_ns", "q_margin_mv", "q_margin0_mv", "q_margin1_mv", "t_close_ns"],
    "ugdn": ["ugdn_mv", "ugdn_lbl_mv", "ugdn_code"],
    "decoder": ["t_setup_ns", "t_decode_ns", "t_clk_en_ns", "t_wwl_ns", "t_rwl_ns", "t_wwl_fall_ns", "t_rwl_fall_ns",
                "t_enfar_to_pren_ns", "t_enfar_to_pren_w_ns", "t_enfar_to_open_ns", "t_hold_ns", "t_hold_w_ns",
                "ken_code_reset", "ken_code", "v_other_wl_max"],
    "leakage": ["i_leak_bit_na", "i_leak_bit_q1_na", "i_leak_bit_q0_na", "i_lbl_bit_q1_na"],
    "access": ["t_access_ns", "code_at_read"],
}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
# signoff sim's summary of good runs: name=value, or name=least..greatest(sigma s) over samples
FIGURE = r"\w+=[^,\s(]+(?:\(sigma [^)]*\))?"
FIGURE_LIST = re.compile(rf"{FIGURE}(?:, {FIGURE})*(?: and \d+ more)?")
STATUS = re.compile(r"^signoff sim exit status (\d+)$", re.M)


class CrossingError(Exception):
    """A figure could not be taken from its run."""


def configuration(path, root):
    """The [[corner]] and [[spec]] entries of a configuration and of every file it includes, each with its file."""
    corners, rows, seen = [], [], set()

    def read(name):
        file = root / name
        if file in seen:
            return
        seen.add(file)
        try:
            data = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"{file}: {error}") from None
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            read(other)
        corners.extend({**corner, "file": name} for corner in data.get("corner", []))
        rows.extend({**row, "file": name} for row in data.get("spec", []))

    read(path)
    return corners, rows


def limits_of(rows):
    """{bench.figure: [row]} of the rows that bound a figure."""
    found = {}
    for row in rows:
        if "figure" in row and ("min" in row or "max" in row):
            found.setdefault(row["figure"], []).append(row)
    return found


def misses(values, row):
    """True when the worst of the values lies outside the row's limit."""
    return any(("min" in row and value < row["min"]) or ("max" in row and value > row["max"]) for value in values)


def run_summary(log, bench, crossing):
    """signoff sim's line for this bench and crossing, and its exit status; CrossingError if the runs failed."""
    if not log.is_file():
        raise CrossingError(f"no run: {log} is missing")
    text = log.read_text()
    status = STATUS.findall(text)
    if not status:
        raise CrossingError(f"{log} has no exit status: the run was cut short")
    lines = [line for line in text.splitlines() if re.match(rf"{re.escape(bench)} {re.escape(crossing)}(?: [^:]*)?: ", line)]
    if len(lines) != 1:
        tail = " / ".join(text.strip().splitlines()[-3:])
        raise CrossingError(f"{len(lines)} result lines for {bench} at {crossing} in {log}: {tail}")
    label, summary = lines[0].split(": ", 1)
    if not FIGURE_LIST.fullmatch(summary):
        raise CrossingError(summary)
    return label, int(status[-1])


def run_values(folder):
    """{name: value} of the lines 'name = number' in one run folder's run.log and post.log (the last of each name)."""
    texts = [path.read_text() for path in (folder / "run.log", folder / "post.log") if path.is_file()]
    if not texts:
        raise CrossingError(f"{folder} has no run.log")
    found = {}
    for text in texts:
        for match in filter(None, map(VALUE.match, text.splitlines())):
            found[match[1].lower()] = match[2]
    return found


def bench_values(folder, bench, crossing):
    """{figure: [value a run]} of one bench at one crossing; CrossingError for a failed, missing or garbled run.

    The key "" holds how it ran: the run count and whether with mismatch."""
    label, _ = run_summary(folder / f"{bench}_{crossing}.log", bench, crossing)
    runs = sorted(path for path in (folder / f"{bench}_{crossing}" / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        raise CrossingError(f"no run folder under {folder / f'{bench}_{crossing}' / 'spec' / bench}")
    values = {name: [] for name in FIGURES[bench]}
    for run in runs:
        found = run_values(run)
        for name in FIGURES[bench]:
            if name not in found:
                raise CrossingError(f"{run} printed no {name}")
            try:
                number = float(found[name])
            except ValueError:
                raise CrossingError(f"{run}: {name} = {found[name]} is not a number") from None
            if not math.isfinite(number):
                raise CrossingError(f"{run}: {name} = {found[name]} is not finite")
            values[name].append(number)
    values[""] = f"{len(runs)} run{'s' * (len(runs) > 1)}" + (" with mismatch" if label.endswith(" mismatch") else " without mismatch")
    return values


def limit_text(row):
    bound = " and ".join(([f">= {row['min']:g}"] if "min" in row else []) + ([f"<= {row['max']:g}"] if "max" in row else []))
    where = [", ".join(row.get("corners", [])) or "every corner"]
    where += [f"{key}={value}" for key, value in row.get("at", {}).items()]
    if row.get("samples"):
        where.append(f"{row.get('statistic', 'every one')} of {row['samples']} samples")
    stretch = ", stretch" if row.get("stretch") else ""
    return f"{bound} {row.get('unit', '')}: {row['name']} ({row['file']}{stretch}; its own conditions {'; '.join(where)})"


def number_text(value):
    return f"{value:.4g}"


def project_state(root):
    """The commit the runs stand on and the tracked files that differ from it."""
    try:
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingError(f"git cannot name the commit: {error}") from None
    return commit, sorted(line[3:] for line in changed)


def netlists(folder, benches, crossings):
    """What signoff sim says it simulated (its last line: schematic, configured or extracted netlists)."""
    said = set()
    for bench in benches:
        for crossing in crossings:
            log = folder / f"{bench}_{crossing}.log"
            if log.is_file():
                said |= {match.split(";")[0] for match in re.findall(r"(?m)^Not a sign-off\. (.*)$", log.read_text())}
    kinds = sorted({"schematic" if line.startswith("Schematic of") else line for line in said})
    return ", ".join(kinds) or "unknown (no log names it)"


def write_table(out, folder, benches, crossings, root=Path("."), about=(), state=None):
    """Write the table; return the list of failures (bench, crossing, reason).

    state: (commit, changed files), by default from git in root."""
    corners, rows = configuration(folder / "crossings.toml", root)
    defined = {corner["name"]: corner for corner in corners}
    if missing := [crossing for crossing in crossings if crossing not in defined]:
        raise CrossingError(f"{folder / 'crossings.toml'} defines no corner {', '.join(missing)}")
    limits = limits_of(rows)
    failures, cells = [], {}
    for bench in benches:
        if bench not in FIGURES:
            raise CrossingError(f"no figures are listed for bench {bench}")
        for crossing in crossings:
            try:
                cells[bench, crossing] = bench_values(folder, bench, crossing)
            except CrossingError as error:
                failures.append((bench, crossing, str(error)))
                cells[bench, crossing] = len(failures)
    commit, changed = state or project_state(root)
    column = root / "spice" / "column.spice"
    wires = len(re.findall(r"(?im)^x\S*\s.*\bcparasitic\b", column.read_text())) if column.is_file() else None
    lines = ["# Swakeep: the crossings", ""]
    lines += [f"Made by `make crossings` (mk/crossings.mk; figures collected by meas/crossings.py) on commit {commit}"
              + (f", with these tracked files changed from it: {', '.join(changed)}." if changed else ", with no tracked file changed."),
              f"Netlists, as signoff sim names them: {netlists(folder, benches, crossings)}; "
              + (f"spice/column.spice holds {wires} estimated wire loads (cparasitic)." if wires else
                 "spice/column.spice holds no estimated wire loads." if wires == 0 else "spice/column.spice is missing."),
              *about, "",
              "Each run: `signoff sim build/crossings/crossings.toml BENCH --corner Xn --out build/crossings/BENCH_Xn`, "
              "with the options of mk/crossings.mk. The crossings (build/crossings/crossings.toml), and the runs a bench made at each:", ""]
    for crossing in crossings:
        corner = defined[crossing]
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical passives"
        lines.append(f"- {crossing}: {corner['process']} devices, {passives}, {corner['vdd']} V, {corner['temp']} C, "
                     f"band code {corner.get('params', {}).get('band', 'not set')}")
    for bench in benches:
        how = sorted({found[""] for (name, _), found in cells.items() if name == bench and not isinstance(found, int)})
        lines.append(f"- {bench}: {' or '.join(how) or 'no run'} a crossing")
    lines += ["", "A figure with a row is compared with that row's limit; the row's own corners and conditions are not "
              "the crossing's, so a MISS is a finding at the crossing, not a failed row. Where a bench made more than "
              "one run (mismatch samples), every run's value is shown and the worst is judged.", ""]
    lines.append("| Figure | Limit | " + " | ".join(crossings) + " |")
    lines.append("|---" * (len(crossings) + 2) + "|")
    missed = []
    for bench in benches:
        for name in FIGURES[bench]:
            figure = f"{bench}.{name}"
            bounds = limits.get(figure, [])
            row = [figure, "<br>".join(limit_text(bound) for bound in bounds) or "none"]
            for crossing in crossings:
                found = cells[bench, crossing]
                if isinstance(found, int):
                    row.append(f"FAILED [{found}]")
                    continue
                values = found[name]
                text = " / ".join(map(number_text, values))
                over = [bound["name"] for bound in bounds if misses(values, bound)]
                if over:
                    missed.append((figure, crossing, text, over))
                    text += f" **MISS** ({', '.join(over)})"
                row.append(text)
            lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in row) + " |")
    if failures:
        lines += ["", "Failed runs:", ""]
        lines += [f"{number}. {bench} at {crossing}: {reason}" for number, (bench, crossing, reason) in enumerate(failures, 1)]
    lines += ["", f"Misses: {len(missed)}; failed runs: {len(failures)}."]
    Path(out).write_text("\n".join(lines) + "\n")
    for figure, crossing, text, over in missed:
        print(f"miss: {figure} = {text} at {crossing} ({', '.join(over)})")
    for bench, crossing, reason in failures:
        print(f"failed: {bench} at {crossing}: {reason}")
    return failures


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.crossings")
    parser.add_argument("out")
    parser.add_argument("folder")
    parser.add_argument("--bench", action="append", required=True)
    parser.add_argument("--crossing", action="append", required=True)
    parser.add_argument("--about", action="append", default=[], help="a sentence on the circuit that the runs cannot show")
    args = parser.parse_args(argv[1:])
    try:
        failures = write_table(args.out, Path(args.folder), args.bench, args.crossing, about=args.about)
    except CrossingError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
