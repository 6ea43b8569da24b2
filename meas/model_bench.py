"""The model bench: the timed model's terms from block runs at a corner, the model's
own read access in Icarus, and the whole-path transistor access it is held to.

signoff runs it as the command bench "model" (signoff/swakeep.toml), once a
corner, from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST (the extracted column and the leaf cells' schematics),
SIGNOFF_VDD, SIGNOFF_BAND and SPICE_USERINIT_DIR set. Block runs, two at a
time, each in its own folder of SIGNOFF_DIR:

  decoder    benches/decoder.sp: t_ctrl, t_dec, t_far_rise, t_far_fall, t_lat
             (controller and decoder, schematic)
  column_cC  benches/model_column.sp with code C: t_lbl(C), t_out and t_q
             (extracted column)
  ugdn_cC    benches/ugdn.sp with code C: UGDN(C) (extracted column)
  access     benches/access.sp: CLK pin to the last DOUT bit, the corner's code
             (whole macro, extracted columns): the transistors' figure

The terms go into model.args as plusargs, and rtl/swakeep_model.sv runs under
benches/model_tb.sv, which reads the access bench's word after its inverse.
The model's DOUT time is its equation,
  t_access(code) = t_ctrl + max(t_dec + t_lbl(code) + t_out, t_far_rise + t_lat + t_q),
the output latch opening t_ctrl + t_far_rise + t_lat after CLK's rise. The
model has one t_out and one t_q: the largest of the column runs' (t_q of
DOUT's rise and of its fall).

Printed, as figures model.NAME, all of them the model's: t_access_ns (the
model's own DOUT time for the corner's code), t_access0_ns .. t_access3_ns
(the model's with each code on its BAND pins; none, with a line that says
so, for a code other than the corner's whose UGDN term is under 120 mV or
whose column or ugdn run gives no term, a keeper too weak to hold the LBL
there: the model reads x with it), access_error_pct (100 |model -
transistors| / transistors), ugdn0_mv .. ugdn3_mv (the model's UGDN terms),
and the model's other terms t_ctrl_ns, t_dec_ns, t_far_rise_ns,
t_far_fall_ns, t_lat_ns, t_lbl0_ns .. t_lbl3_ns, t_out_ns, t_q_ns; and the
one figure that is not the model's, t_access_transistors_ns (the access
run's). A failed run, a failed or missing measure, an unreadable table or a
model read that is not the word written exits non-zero.
"""

import json
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meas import readout
from meas.access_post import access_figures
from meas.ugdn_post import measure as ugdn_measure
from meas.wave import MeasureError, crossings, first_crossing, read_table, value_at, vector

CODES = (0, 1, 2, 3)
PARALLEL = 2  # ngspice runs at once, one thread each
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
MODEL_SOURCES = ("rtl/swakeep_model.sv", "rtl/swakeep_ctrl.sv", "benches/model_tb.sv")

# decoder.sp's measures for the model's terms, each with the times it is made of
DECODER_TERMS = {
    "t_ctrl_ns": ("m_ctrl_ns", ("tc_r", "tre_r")),
    "t_dec_ns": ("m_dec_ns", ("tre_r", "trw_r")),
    "t_far_rise_ns": ("m_far_rise_ns", ("tre_r", "ter_r")),
    "t_far_fall_ns": ("m_far_fall_ns", ("tcf_r", "tef_r")),
    "t_lat_ns": ("m_lat_ns", ("ter_r", "tlat_r")),
}

# model_column.sp's reads, (edge, end) in ns: row 14 holds 0, row 15 holds 1
COLUMN_READ_A_NS = (10.0, 30.0)  # row 14, latch open from the edge
COLUMN_READ_B_NS = (30.0, 50.0)  # row 15, latch opened late: t_q of DOUT's rise
COLUMN_READ_C_NS = (50.0, 70.0)  # row 14, latch opened late: t_q of DOUT's fall
COLUMN_READ_D_NS = (70.0, 100.0)  # row 15, latch open from the edge: t_lbl, t_out
COLUMN_KEN = ("v(ken_n1)", "v(ken_n2)", "v(ken_n3)")
COLUMN_GBLN = "v(xcol.xgo_gbln)"
# the GBL has settled when GBLN, the latch's input, is this close to its rail (share of VDD)
GBLN_SETTLED = 0.1

# model_tb.sv's word: row 15 holds 0xAAAA, written after 0x5555 in row 14
MODEL_WORD = "aaaa"
# the model's delays are rounded to its 1 ps time step, each of its three waits
MODEL_ROUNDING_NS = 0.003
# the ugdn bench's ramp in this many steps at the most, twice its own: at
# sf_cold with code 0 its own stopped on a time step too small (design notes, S6)
UGDN_RAMP_STEPS = 64000
# the specification's UGDN limit, under which the model refuses a read (its UGDN_MIN_MV)
UGDN_LIMIT_MV = 120.0

# ngspice log lines that void a run (a failed measure is judged by the figure that uses it);
# "simulation interrupted" alone is a deck's own stop before it resumes (as benches/access_codes.sp stops)
RUN_FAILED = re.compile(r"^\s*(error\b(?!: measure)|fatal\b)|simulation interrupted due to error|timestep too small|"
                        r"no simulations run|unable to find definition|aborted", re.I | re.M)
MEASURE_FAILED = re.compile(r"^\s*error: measure\s+(\w+)|^\s*\.meas\w*\s+\w+\s+(\w+)\s.*failed!", re.I | re.M)
MEASURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")


# decks

def header_with_band(header, code):
    """The corner's header with its band parameter set to code."""
    lines = header.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\s*\.param\s+band\s*=", line, re.I)]
    if len(found) != 1:
        raise MeasureError(f"the header has {len(found)} '.param band=' lines, not one")
    lines[found[0]] = f".param band={code}"
    return "\n".join(lines) + "\n"


def with_param(text, name, value):
    """A deck's text with its one '.param NAME=' line set to value."""
    pattern = re.compile(rf"^\s*\.param\s+{name}\s*=.*$", re.I | re.M)
    if len(pattern.findall(text)) != 1:
        raise MeasureError(f"the deck has {len(pattern.findall(text))} '.param {name}=' lines, not one")
    return pattern.sub(f".param {name}={value}", text)


def expand(text, root, depth=0):
    """A deck's text with $ROOT as the project's root; files included from $ROOT are inlined."""
    if depth > 8:
        raise MeasureError("includes nest deeper than 8")
    out = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            path = Path(root) / words[1][len("$ROOT/"):]
            if not path.is_file():
                raise MeasureError(f"{path}: included file is missing")
            out.append(expand(path.read_text(), root, depth + 1).rstrip("\n"))
        else:
            out.append(line.replace("$ROOT", str(root)))
    return "\n".join(out) + "\n"


def extracted_names(text, instance="xcol"):
    """The extracted column's inner nets as Magic names them: xcol.xb0.q is xcol.xb0_q."""
    return re.sub(rf"\b({instance})\.(\w+)\.(\w+)", r"\1.\2_\3", text, flags=re.I)


def netlist_text(path, depth=0):
    """A netlist file's text with the files that it .includes inlined (paths relative to it)."""
    if depth > 8:
        raise MeasureError("includes nest deeper than 8")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: netlist is missing")
    out = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            out.append(netlist_text(path.parent / words[1].strip("'\""), depth + 1))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def column_is_extracted(netlist):
    """True for the drawn column's extracted netlist (flat, xb0_q), False for its schematic (instance xb0)."""
    body = re.search(r"^\.subckt\s+column\s(.*?)^\.ends", netlist, re.I | re.M | re.S)
    if not body:
        raise MeasureError("the netlist has no .subckt column")
    return not re.search(r"^\s*xb0\s", body[1], re.I | re.M)


def deck(header, netlist, kit_cells, body):
    return f"{header}.include {netlist}\n.include {kit_cells}\n{body}"


# figures

def meas_values(log):
    """{name: text} of the measures that a log prints, and the set of names that failed."""
    failed = {a or b for a, b in MEASURE_FAILED.findall(log)}
    values = {}
    for line in log.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            name = match[1].lower()
            if name in values:
                raise MeasureError(f"measure {name} is printed twice")
            values[name] = match[2]
    return values, failed


def decoder_terms(log):
    """t_ctrl, t_dec, t_far_rise, t_far_fall, t_lat in ns from the decoder run's log."""
    values, failed = meas_values(log)
    terms = {}
    for term, (name, times) in DECODER_TERMS.items():
        for needed in (name,) + times:
            if needed in failed:
                raise MeasureError(f"measure {needed} failed: no {term}")
            if needed not in values:
                raise MeasureError(f"measure {needed} is not in the log: no {term}")
            try:
                number = float(values[needed])
            except ValueError:
                raise MeasureError(f"measure {needed} = {values[needed]!r} is not a number: no {term}") from None
            if needed == name:
                value = number
        if not 0 < value < 10:
            raise MeasureError(f"{term} = {value} ns is not a delay inside the high phase")
        terms[term] = value
    return terms


def column_terms(table, vdd, code):
    """(t_lbl, t_out, t_q_rise, t_q_fall) in ns of a model_column run with the keeper code, and its checks.

    Read A (row 14, 0) must leave LBLN_L and DOUT low. Reads B (row 15, 1) and
    C (row 14, 0) open the latch late: GBLN must have settled to the read's
    level and DOUT must not move before LAT_EN's rise, then DOUT moves to the
    read's level: t_q. In read D (row 15) the latch is open before LBLN_L
    rises: t_lbl = RWL15 to LBLN_L, t_out = LBLN_L to DOUT. In reads of 1 the
    precharge is off before RWL15 opens; each read ends DOUT at its level. The
    code in force on KEN_N must be the run's."""
    times = table["time"]
    half = vdd / 2
    dout = vector(table, "v(dout)")
    lat_en = vector(table, "v(lat_en)")
    if readout.code_in_force(table, COLUMN_READ_D_NS[0], vdd, COLUMN_KEN) != code:
        raise MeasureError(f"the keeper code in force is not {code}")
    if times[-1] < COLUMN_READ_D_NS[1] * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"the run stops at {times[-1] * 1e9:.3f} ns, before {COLUMN_READ_D_NS[1]} ns")

    def window(read_ns):
        return tuple(t * 1e-9 for t in read_ns)

    def ends_at(level, end, read):
        if readout.bit_level(value_at(times, dout, end - readout.SAMPLE_BEFORE_END_NS * 1e-9), vdd) != level:
            raise MeasureError(f"DOUT does not end read {read} at {level}")

    def precharge_off_first(start, end, read):
        rwl = first_crossing(times, vector(table, "v(rwl15)"), half, "rise", after=start - 1e-9, before=start + 2e-9)
        pre = first_crossing(times, vector(table, "v(pre_n)"), half, "rise", after=start - 1e-9, before=end)
        if pre > rwl:
            raise MeasureError(f"read {read}: PRE_N rises after RWL15: the precharge fights the read")
        return rwl

    start, end = window(COLUMN_READ_A_NS)
    for name in ("v(lbln_l)", "v(dout)"):
        if any(start < t < end for t in crossings(times, vector(table, name), half, "rise")):
            raise MeasureError(f"{name} rises in read A of row 14, which holds 0")
    ends_at(0, end, "A")

    t_q = {}
    for read, read_ns, level in (("B", COLUMN_READ_B_NS, 1), ("C", COLUMN_READ_C_NS, 0)):
        start, end = window(read_ns)
        if level == 1:
            precharge_off_first(start, end, read)
        opened = first_crossing(times, lat_en, half, "rise", after=start, before=end)
        gbln = value_at(times, vector(table, COLUMN_GBLN), opened)
        if abs(gbln - level * vdd) > GBLN_SETTLED * vdd:
            raise MeasureError(f"read {read}: GBLN is at {gbln:.3f} V when LAT_EN opens: the GBL has not settled")
        edge = "rise" if level == 1 else "fall"
        if any(start < t < opened for t in crossings(times, dout, half, "rise") + crossings(times, dout, half, "fall")):
            raise MeasureError(f"read {read}: DOUT moves before LAT_EN opens")
        moved = first_crossing(times, dout, half, edge, after=opened, before=end)
        ends_at(level, end, read)
        t_q[edge] = (moved - opened) * 1e9

    start, end = window(COLUMN_READ_D_NS)
    rwl = precharge_off_first(start, end, "D")
    opened = first_crossing(times, lat_en, half, "rise", after=start - 1e-9, before=start + 2e-9)
    lbln = first_crossing(times, vector(table, "v(lbln_l)"), half, "rise", after=rwl, before=end)
    if opened > lbln:
        raise MeasureError("read D: LAT_EN opens after LBLN_L rises: t_out is not the open latch's")
    moved = first_crossing(times, dout, half, "rise", after=lbln, before=end)
    if readout.bit_level(value_at(times, dout, times[-1]), vdd) != 1:
        raise MeasureError("DOUT does not end read D of row 15 at 1")
    return (lbln - rwl) * 1e9, (moved - lbln) * 1e9, t_q["rise"], t_q["fall"]


def worst(name, values):
    """The model's one value of a term measured in several runs: the largest."""
    if not values:
        raise MeasureError(f"no {name}")
    return max(values)


def plusargs(terms):
    """The model's parameter file: one +name=value a line, in ns and mV."""
    return "".join(f"+{name}={value:.6g}\n" for name, value in terms.items())


def model_result(output, band, refused=False):
    """The model's read access in ns from model_tb's output; the code and word must be right.

    With refused, a read that the model refuses (word all x, no access time)
    gives None: the model's answer for a code whose UGDN is under the limit."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(model_\w+) = (\S+)$", line.strip())
        if match:
            if match[1] in found:
                raise MeasureError(f"{match[1]} is printed twice")
            found[match[1]] = match[2]
    for name in ("model_code", "model_word", "model_t_access_ns"):
        if name not in found:
            raise MeasureError(f"the model's run prints no {name}")
    if found["model_code"] != str(band):
        raise MeasureError(f"the model's code in force is {found['model_code']}, the corner's band is {band}")
    if refused and set(found["model_word"].lower()) == {"x"} and found["model_t_access_ns"] == "none":
        return None
    if found["model_word"].lower() != MODEL_WORD:
        raise MeasureError(f"the model read {found['model_word']}, not {MODEL_WORD}")
    try:
        access = float(found["model_t_access_ns"])
    except ValueError:
        raise MeasureError(f"the model's access time {found['model_t_access_ns']!r} is not a number") from None
    if not access > 0:
        raise MeasureError(f"the model's access time {access} ns is not positive")
    return access


def equation(terms, code):
    """t_access(code) = t_ctrl + max(t_dec + t_lbl(code) + t_out, t_far_rise + t_lat + t_q)."""
    data = terms["t_dec_ns"] + terms[f"t_lbl{code}_ns"] + terms["t_out_ns"]
    latch = terms["t_far_rise_ns"] + terms["t_lat_ns"] + terms["t_q_ns"]
    return terms["t_ctrl_ns"] + max(data, latch)


def check_equation(access, terms, code):
    """The model's DOUT time must be its equation (see equation)."""
    equation_ns = equation(terms, code)
    if abs(access - equation_ns) > MODEL_ROUNDING_NS:
        raise MeasureError(f"the model's DOUT time {access:.4f} ns is not its equation's {equation_ns:.4f} ns")


def error_pct(model, transistors):
    if not transistors > 0:
        raise MeasureError(f"the transistors' access {transistors} ns is not positive")
    return 100.0 * abs(model - transistors) / transistors


# runs

def ngspice(folder, text):
    """Run one deck in its folder; the log must show a finished run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text(errors="replace")
    bad = RUN_FAILED.search(log)
    if done.returncode != 0 or bad:
        why = bad[0].strip() if bad else f"exit {done.returncode}"
        raise MeasureError(f"{folder.name}: ngspice failed ({why}); see {folder / 'run.log'}")
    return log


def run_all(jobs):
    """Run (name, folder, text, required) jobs, PARALLEL at a time, in the order given.

    Returns {name: log or the MeasureError of a failed run}. A required run's
    failure raises, and no run starts after it; an optional run's failure is
    handed back."""
    stop = threading.Event()

    def one(folder, text, required):
        if stop.is_set():
            raise MeasureError(f"{folder.name}: not run, an earlier run failed")
        try:
            return ngspice(folder, text)
        except BaseException:
            if required:
                stop.set()
            raise

    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = {name: (pool.submit(one, folder, text, required), required)
                   for name, folder, text, required in jobs}
    results, errors = {}, []
    for name, (future, required) in futures.items():
        try:
            results[name] = future.result()
        except (MeasureError, OSError) as error:
            if required or stop.is_set():
                errors.append(str(error))
            else:
                results[name] = MeasureError(str(error))
    if errors:
        raise MeasureError("; ".join(errors))
    return results


def code_terms(code, logs, folder, vdd):
    """(t_lbl, t_out, t_q_rise, t_q_fall, ugdn_mv) of one code from its column and ugdn runs."""
    for name in (f"column_c{code}", f"ugdn_c{code}"):
        if isinstance(logs[name], MeasureError):
            raise logs[name]
    try:
        table = read_table(folder / f"column_c{code}" / "model_column.txt")
        column = column_terms({extracted_names(name): values for name, values in table.items()}, vdd, code)
    except MeasureError as error:
        raise MeasureError(f"column_c{code}: {error}") from None
    try:
        ugdn = ugdn_measure(folder / f"ugdn_c{code}" / "ugdn.txt", vdd, code)[0]
    except MeasureError as error:
        raise MeasureError(f"ugdn_c{code}: {error}") from None
    return column + (ugdn,)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set")
    return value


def compile_model(folder, root):
    kit = Path(environment("PDK_ROOT")) / KIT_CELLS / "verilog"
    vvp = folder / "model.vvp"
    sources = [str(Path(root) / source) for source in MODEL_SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *sources,
                               str(kit / "sg13g2_stdcell.v"), str(kit / "sg13g2_udp.v")],
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed; see {folder / 'iverilog.log'}")
    return vvp


def run_model(folder, vvp, args_text, band, refused=False):
    """The model's read access in ns with the code band on its pins (None: refused, see model_result)."""
    ran = subprocess.run(["vvp", "-n", str(vvp), f"+band={band}", *args_text.split()],
                         capture_output=True, text=True, cwd=folder)
    (folder / f"model_c{band}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasureError(f"the model's run with code {band} failed; see {folder / f'model_c{band}.log'}")
    return model_result(ran.stdout, band, refused)


def main():
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))
    environment("SPICE_USERINIT_DIR")  # the kit's device models load from it
    vdd = float(environment("SIGNOFF_VDD"))
    band = round(float(environment("SIGNOFF_BAND")))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    kit_cells = Path(environment("PDK_ROOT")) / KIT_CELLS / "spice" / "sg13g2_stdcell.spice"
    bench = lambda name: expand((root / "benches" / name).read_text(), root)

    required = lambda code: code == band
    # the benches name the column's inner nets as in the schematic
    names = extracted_names if column_is_extracted(netlist_text(netlist)) else str
    ugdn_text = with_param(names(bench("ugdn.sp")), "ramp_steps", UGDN_RAMP_STEPS)
    jobs = [("access", folder / "access", deck(header_with_band(header, band), netlist, kit_cells, bench("access.sp")), True)]
    jobs += [(f"ugdn_c{code}", folder / f"ugdn_c{code}",
              deck(header_with_band(header, code), netlist, kit_cells, ugdn_text), required(code))
             for code in CODES]
    jobs += [("decoder", folder / "decoder", deck(header, netlist, kit_cells, bench("decoder.sp")), True)]
    jobs += [(f"column_c{code}", folder / f"column_c{code}",
              deck(header_with_band(header, code), netlist, kit_cells, names(bench("model_column.sp"))), required(code))
             for code in CODES]
    logs = run_all(jobs)

    # A code other than the corner's whose runs give no terms (a keeper that
    # loses the LBL, a run that stops) is left out: the model reads x with it.
    terms = decoder_terms(logs["decoder"])
    outs, qs, missing = [], [], {}
    for code in CODES:
        try:
            terms[f"t_lbl{code}_ns"], out, q_rise, q_fall, terms[f"ugdn{code}_mv"] = code_terms(code, logs, folder, vdd)
            outs.append(out)
            qs += [q_rise, q_fall]
        except MeasureError as error:
            if code == band:
                raise
            missing[code] = str(error)
    terms["t_out_ns"] = worst("t_out", outs)
    terms["t_q_ns"] = worst("t_q", qs)
    args_text = plusargs(terms) + "".join(f"+no_code{code}\n" for code in missing)
    (folder / "model.args").write_text(args_text)
    vvp = compile_model(folder, root)
    models = {}
    for code in CODES:
        low = code in missing or terms[f"ugdn{code}_mv"] < UGDN_LIMIT_MV
        models[code] = run_model(folder, vvp, args_text, code, refused=low and code != band)
        if models[code] is not None:
            check_equation(models[code], terms, code)
    model = models[band]
    plan = json.loads((root / "build" / "stim" / "access_plan.json").read_text())
    transistors = access_figures(read_table(folder / "access" / "access.txt"), plan, vdd, band)["t_access_ns"]

    print(f"t_access_ns = {model:.4f}")
    print(f"t_access_transistors_ns = {transistors:.4f}")
    print(f"access_error_pct = {error_pct(model, transistors):.3f}")
    for code in CODES:
        if code in missing:
            print(f"code {code}: no read, no terms at this corner: {missing[code]}")
        elif models[code] is None:
            print(f"code {code}: no read, the model's UGDN is under {UGDN_LIMIT_MV:.0f} mV at this corner")
        else:
            print(f"t_access{code}_ns = {models[code]:.4f}")
    for name, value in terms.items():
        print(f"{name} = {value:.{2 if name.endswith('_mv') else 4}f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        sys.exit(1)
