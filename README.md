# Swakeep

Swakeep is a 16-word by 16-bit 8T SRAM hard macro on IHP SG13G2 (sg13_lv
devices, 1.2 V, 1.08 to 1.32 V, -40 to 125 C), the line buffer of an
image-sensor readout chip. Its local-bitline keeper is sized by temperature
band instead of for the hottest case: a 2-bit band code on pins, from the
chip's own sensor, enables one to four keeper legs; each code enables a
keeper that holds the noise margin (UGDN) in its band. Codes 3 and 2 are the
weakest that hold 150 mV at the band's top plus 5 C, and codes 1 and 0 are
stronger than their bands need (datasheet, Keeper band code and UGDN).
Every block is transistors: xschem leaf cells, hand-written SPICE levels
above them, and a SystemVerilog controller synthesised onto the kit's
standard cells. The column (16 bitcells, both local-bitline peripheries
and the GBL end) is drawn in Magic and simulated from its extracted netlist
in every whole-macro bench. A timed SystemVerilog model
(rtl/swakeep_model.sv) takes its terms from block runs at each corner and is
held to the transistors; the controller is checked by a self-checking logic
bench, a reset test of its netlist and the kit's OpenROAD flow. The
datasheet is doc/datasheet.md.

Swakeep has no feedback amplifier and no self-biased block. The keepers'
bias line comes from one reference branch for the macro (kbias): a long
NMOS with its gate on VDD into a diode-connected PMOS, which every leg's
limiter mirrors. It has no loop and one operating point, so it needs no
start-up circuit; its settling after VDD rises is the power_up bench's
figure, stated as RST_N's least low time after VDD (doc/datasheet.md, Pins).

## Block diagram

```
 CLK RST_N ME WE ADDR[3:0] DIN[15:0] BAND[1:0]
  |    |    |  |     |         |        |
 +v----v----v--v-----v---------v--------v--------------------------+
 | swakeep_ctrl (rtl/swakeep_ctrl.sv -> kit sg13g2 cells)          |
 |  input latches (gate !CLK & !EN_FAR & !LAT_EN; data latches     |
 |  only ahead of a write), clock gates RWL_EN WWL_EN, LAT_EN =    |
 |  CLK & read & delayed EN_FAR (output latch opens late),         |
 |  PRE_N = CLK | EN_FAR | LAT_EN, WEN latched, band synchroniser  |
 |  -> KEN_N[3:1] (at CLK's fall only; stronger at once, weaker    |
 |  after 12 equal samples; reset: code 3, from the latched reset) |
 +--+-----------+------------^-------+-------------+---------------+
    | A_L[3:0]  | RWL_EN     | EN_FAR| D_L, WEN    | PRE_N LAT_EN KEN_N[3:1]
    |           | WWL_EN     |       |             | (en_driver each; LAT_EN buf_2)
 +--v-----------v------------+-+  +--v-----------+ |
 | decoder: predec2to4 x2,     |  | write_driver | x16
 | en_driver x2, row_driver x16|  +--+--------+--+ |   kbias
 | replica row (17th driver,   |     | WBL    | WBLB    | VBP (every leg's limiter)
 | 16 cells, extracted row     |  +--v--------v----v-----v------------+
 | lines' C) -> EN_FAR         |  |                                    |
 +--+--------------------------+  | column x16 (drawn, extracted)      |
    | RWL[15:0] WWL[15:0]         |  8 bitcell8t - LBL_U - lbl_periph -+-> GBL
    +---------------------------> |  8 bitcell8t - LBL_L - lbl_periph -+    |
                                  |  gbl_out: precharge, keeper, latch -> DOUT
                                  +------------------------------------+
```

| block | kind | file | what it is |
|---|---|---|---|
| bitcell8t | xschem leaf | cells/bitcell8t.sch | 6T core (pull-up 0.15/0.30 um, pull-down and access 0.20/0.13 um) and a two-NMOS read stack gated by Q (0.50/0.13 um); a stored 1 conducts, DOUT = Q |
| lbl_periph | xschem leaf | cells/lbl_periph.sch | LBL precharge; keeper legs A (always on), B, C, D, each a supply-side limiter on the bias line VBP (0.15/2.5, 0.15/2.5, 0.25/1.4, 0.5/0.6 um), an enable and a 2 um keeper gated by LBLN; high-trip local inverter; GBL pull-down with a PRE_N footer |
| kbias | xschem leaf and layout | cells/kbias.sch, layout/kbias.tcl | the keepers' bias: reference NMOS 0.15/40 um (gate on VDD) into the diode 2.4/1.5 um, VBP decoupled to VDD by a 40/40 um PMOS; one for the macro, 85.0 x 24.7 um drawn (the column's configuration simulates it extracted; the macro's benches use its schematic) |
| gbl_out | xschem leaf | cells/gbl_out.sch | GBL precharge and keeper, high-skew inverter, non-inverting output latch (transparent while LAT_EN), DOUT driver; sized for the later bank's 60 fF GBL |
| write_driver | xschem leaf | cells/write_driver.sch | WBL = D & WEN, WBLB = !D & WEN; both low in reads |
| predec2to4, row_driver, en_driver | xschem leaves | cells/ | static predecoder; NAND3 and driver for RWL and WWL; hand-sized line driver |
| column | SPICE and layout | spice/column.spice, layout/column.tcl | 16 bitcells on two 8-cell LBLs, two lbl_periph, gbl_out; drawn in Magic (layout/*.tcl), 4.0 x 209.4 um |
| decoder | SPICE | spice/decoder.spice | predecoders, RWL_EN and WWL_EN drivers, 16 row drivers, the replica row whose far end gives EN_FAR |
| swakeep | SPICE | spice/swakeep.spice | the macro top: controller, decoder, 16 columns, 16 write drivers, line drivers, kbias, wires |
| swakeep_ctrl | SystemVerilog | rtl/swakeep_ctrl.sv | synthesised by syn/swakeep_ctrl.tcl; build/ctrl/swakeep_ctrl.spice is simulated with the kit's cell netlists |
| swakeep_model | SystemVerilog | rtl/swakeep_model.sv | timed model: the controller's RTL, 16 words, t_access(code) = t_ctrl + max(t_dec + t_lbl(code) + t_out, t_far_rise + t_lat + t_q) (data path, or the output latch's late opening) and UGDN(code), each term a plusarg from a block run at the corner |

## The drawn column

![The column's layout, turned on its side, foot at the left](doc/column-layout.png)

One Magic Tcl script a cell in `layout/` (bitcell8t, lbl_periph, gbl_out,
and the column's assembly), devices from the kit's generator, written to
`build/gds/` by `make layout`. The column is 4.0 x 84.87 um (339.5 um2;
signoff's `column.area_um2`, 352.33 um2, is the bounding box with the wells'
and implants' overhang): the bitcell is 4.0 x 2.90 um, each lbl_periph
4.0 x 14.355 um, gbl_out 4.0 x 9.76 um. The 16 bitcells take 54.7 % of the
column, the two peripheries 33.8 %, gbl_out 11.5 %. Before the keeper's
limiters became single devices on a bias line, each periphery was 76.6 um
tall and the column 209.36 um (the peripheries 73.2 %).
The upper periphery is the lower one mirrored about the array; the four
keeper legs are drawn alike from one template; VBP runs on its own Metal3
line between VDD lines; every cell has its substrate and well ties.
`signoff run signoff/column.toml` checks it alone: DRC (the kit's deck),
LVS, extraction, the ugdn bench on the extracted netlist (with kbias), and
the planted layout fault.

## Results

Figures from CI: `.ci/run` on a clean clone of commit 2358a0b (2026-12-25,
empty HOME; 44.9 min on 8 cores, 308 CPU-minutes of user and system time in
all; for its first 15 minutes a two-job `make ugdn-temp` ran beside it, and
for its last 4 minutes a two-job `make keeper-sweep`). That run did not
sign off: `signoff/swakeep.toml` passed all 39 rows and two of its four
planted faults, and the two faults of the read stack could not be applied
(their patch still had the old periphery height in layout/column.tcl; the
patch is mended, applied to a copy and built, and not yet rerun in CI);
`signoff/column.toml` passed DRC, LVS, extraction and the layout fault, and
failed ugdn_column because its bench now holds the bias branch kbias, which
has no layout (its figures met). Both stand open until a CI run signs off.
The figures below are that run's unless a row names another.
"Extracted column" means that the bench simulated all 16 columns (or the one
column) from the drawn column's netlist as Magic extracted it with
capacitance; the rest of the macro (decoder, controller, write drivers, line
drivers) is schematic, with estimated wires, and the row lines (the real
rows' and the replica's) carry the extracted column's row-line capacitance.
Signoff's own table (spec/values.csv) labels every row of the kind-models
configuration "schematic"; the runs' netlists show the extracted column.
"Model" is the timed model rtl/swakeep_model.sv with its terms from the
block runs at the corner (the model bench).

| row | limit | figure | where | source | status |
|---|---|---|---|---|---|
| read_access_hot: CLK pin to the last DOUT bit, code 3 | at most 4.0 ns | 1.929 ns | ss, 1.08 V, 125 C | extracted column | met |
| ugdn_hot: UGDN, code 3 | at least 120 mV | 152.9 mV | ff, 1.32 V, 125 C | extracted column, schematic bias branch | met |
| ugdn_band2, band1, band0 | at least 120 mV | 153.7 mV, 177.2 mV, 214.5 mV | ff, 1.32 V, at 90, 50, 5 C | extracted column, schematic bias branch | met |
| ugdn_column (signoff/column.toml) | at least 120 mV | 152.9, 273.8, 254.9 mV (ff_hot, ss_hot, tt) | three corners, each with its code | extracted column, schematic bias branch | figures met; failed in that run for want of kbias's layout; with kbias drawn and extracted, 152.9, 273.8, 254.9 mV and SIGNOFF PASS for signoff/column.toml (run outside CI, commit 5e4bc46) |
| column DRC, LVS | zero errors, a match | 0 errors; match (178 devices) | | layout | met |
| hold_snm: mean minus 3 sigma | at least 120 mV | 368.8 mV | tt, 1.08 V, 125 C, 50 mismatch samples | schematic bitcell | met |
| write_time: worst sample | at most 1.5 ns | 0.310 ns | ss, 1.08 V, -40 C, 50 mismatch samples | schematic bitcell | met |
| function_tt: correct bit reads | 512 of 512 | 512 | tt | extracted column | met |
| function_corners | 512 of 512 | 512 at each of the five corners | tt, ss_hot, ff_hot, sf_cold, fs_hot | extracted column | met |
| read_energy: a checkerboard word | at most 3 pJ | 2.56 pJ | tt, 1.2 V, 27 C | extracted column | met |
| model_access: the model's read access against the transistors' | at most 10 % | 1.68 % (tt), 2.86 % (ss_hot) | tt, ss_hot, the corner's code | model against extracted column | met |
| logic_bench: failed checks | 0 | 0 in 2044705 checks | logic simulation | model with the controller's RTL | met |
| logic_reset: unknown outputs after reset | 0 | 0 | logic simulation | controller's netlist | met |
| flow_violations: detailed-routing violations | 0 | 0 | OpenROAD flow | controller layout | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.099 ns, 0.024 ns | slow Liberty corner, 5 % derate | controller layout | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 0.393 ns, 0.163 ns | fast Liberty corner, 5 % derate | controller layout | met |
| rule_latchup: farthest N+ from a substrate tie | at most 20 um | 3.53 um | column GDS | layout, own rule script | met |
| rule_wide_space: least space beside a wide line less its rule | at least 0 um | 1.0 um (the script's cap: no wide line has a neighbour within its space plus 1 um) | column GDS | layout, own rule script | met |
| cold_speedup (stretch) | at least 15 % | -0.06 % (the output latch's late opening sets the access at every code) | tt, -40 C | extracted column | unmet, out of reach: three attempts, bound 4.48 % (pending) |
| leakage (stretch) | at most 2 nA a bit | 10.10 nA (7.81 nA in the cells, 2.29 nA kbias's 0.587 uA spread over 256 bits) | ff, 1.32 V, 125 C | schematic bitcells and kbias | unmet, the cells' floor about 7 nA by analysis, three attempts (pending) |
| own: read_energy_ones, 16 ones read after 16 ones | at most 3 pJ | 2.76 pJ | tt, 1.2 V, 27 C | extracted column | met |
| own: model_access_hot, the model's own read access | at most 4.0 ns | 1.984 ns | ss, 1.08 V, 125 C, code 3 | model | met |
| own: ugdn_hot_mismatch, worst of 20 samples | at least 120 mV | 134.0 mV | ff, 1.32 V, 125 C, code 3, bias branch sampled | extracted column, schematic bias branch | met |
| own: ugdn_hot_mismatch_3sigma, mean minus 3 sigma of the same 20 | at least 120 mV | 129.2 mV | as above | extracted column, schematic bias branch | met |
| own: leg_match_a to _d, sigma over mean of each leg's current (DR-22) | at most 0.08 | 0.050, 0.070, 0.052, 0.049 | ff, 1.32 V, 125 C, 20 samples | schematic | met |
| own: kbias_current, the bias branch's supply current (DR-23) | at most 1 uA | 0.587 uA | ff, 1.32 V, 125 C | schematic | met |
| own: bias_settle, keepers within 5 % of their final current after VDD (DR-23) | at most 20 us (RST_N's stated least low time) | 12.0 us at ss_hot; 7.0 to 8.3 us at the other corners | every corner | schematic | met |
| own: vbp_move, the bias line's largest move in an access phase (DR-23) | at most 5 mV | 1.86 mV at ff_hot; 0.67 to 1.76 mV at the others | every corner, the march | extracted column, schematic bias branch | met |
| own: write_kept, value held after the write closes | at least 600 mV | 1080 mV in every sample | ss, 1.08 V, -40 C, 50 samples, closing 0.474 ns after WWL (the macro's least) | schematic bitcell | met |
| own: order_enfar_pren, order_enfar_latch, order_laten_gbl | at least 0 ns | 0.245, 0.109, 0.595 ns (least, each at ff_hot) | every corner | extracted column | met |
| own: order_wwl_write, order_rwl_pren: the accessed row's WWL (10 %) to the first move of a write bitline or D_L; its RWL (10 %) to PRE_N's fall | at least 0 ns | 0.474, 0.261 ns (least, each at ff_hot) | every corner | extracted column | met |
| own: hold_time, latest input-latch close | at most 0.5 ns | 0.337 ns | ss_hot, the latest of five corners | extracted column | met |
| own: setup_time, address decode less CLK to the enables | at most 0.6 ns | 0.432 ns | ss_hot, the latest of five corners | decoder bench, schematic | met |

Outside CI, on the controller and decoder as transistors (`make capture`,
schematic, on commit 72b5a6e): the inputs' capture set-up and hold by
bisection at ss_hot and ff_hot, least margin 0.153 ns to the stated 0.5 ns
(DIN's hold at ss_hot); the table is in doc/datasheet.md (Timing). `make
reset-write` (whole macro at tt, extracted column, work tree of commit
cadff25): reset falling 2.03 ns into a write leaves the written word and
its two neighbours whole.

Planted faults, each a patch that signoff applies to a copy: leg D's enable
tied to VDD in the schematic and the drawing
(tests/faults/legd_enable_vdd.patch) fails ugdn_hot (101.6 mV at ff_hot, in
the CI run of commit 2358a0b); KEN_N's clock gate on CLK instead of its
inverse, so that KEN_N moves at CLK's rise (tests/faults/ken_n_rising_edge.patch),
fails logic_bench (in that run); the LBL strap drawn onto the GBL track
(tests/faults/lbl_strap_on_gbl.patch) fails the column's LVS (in that run).
The read stack drawn at the keeper's channel length
(tests/faults/read_stack_keeper_l.patch), which failed read_access_hot
(4.083 ns at ss_hot) and model_access_hot (4.329 ns) in the CI run of commit
1aff2e3, did not apply in the run of 2358a0b; mended since (above).

## CI's cost

The goal: `.ci/run` within 30 minutes on 8 cores, and its simulations within
200 CPU-minutes (this change aimed at 150), so that CI stays inside 120
minutes on 2 cores. Neither is met. In the CI run of commit 2358a0b: 44.9
minutes on 8 cores (61.3 in that of 1aff2e3) and 308 CPU-minutes of user and
system time for the whole run (384 before); its 188 simulations took 348.7
CPU-minutes as the sum of their wall times (343.5 by ngspice's analysis
time), with the two read-stack faults, about 36 CPU-minutes in the run
before, not run (their patch did not apply). At about 340 CPU-minutes with
those faults, a machine of 2 cores would need about 170 minutes.

The keeper's single-device limiters cut each whole-macro bench from 7,544 to
5,371 MOS (the macro itself from 6,928 to 4,755: the 16 columns 2,848, the
controller 1,234, the decoder 454, the write drivers 192, the line drivers
24, kbias 3; doc/ci-cost.md, MOS by block), and the march from 186.3 to
145.7 CPU-minutes (five corners of 28 to 31 minutes). The model bench grew
from 76.1 to 81.5: its access runs now run at 1e-4 throughout (design notes,
S10), and its eight UGDN runs at 64,000 steps are 32 CPU-minutes. Where the
time goes (doc/ci-cost.md, by bench): the march 145.7 CPU-minutes, the
model bench 81.5, the ugdn bench 53.8 (20 mismatch samples and four rows),
write 15.3, access_codes 11.7, access 11.7, decoder 11.3, the column's ugdn
8.8, read_energy_ones 5.4, the leg-D fault 2.0, and the new power_up,
leg_current and leakage benches 1.1 together. The 8-core time is set by the
longest march (31 minutes) with the build before it and the faults after.

Earlier cuts, with no row eased, no corner dropped and every load still
transistors (scratch runs at tt on the extracted column, outside CI, before
and after, side by side; S6, S9, S10 are design notes):

| cut | before | after |
|---|---|---|
| access benches store their words by `.ic` and write nothing; reset, the wait for the code and the reads only (S9) | access: 12,353 iterations, t_access 1.1677 ns | 15,081 iterations, 1.1679 ns: the wait for a weaker code (C11) costs more than the writes saved |
| the same, reset and the wait at reltol 1e-3, the reads at 1e-4 (S10; undone in benches/access.sp since: with kbias the wait stopped at tt, code 1) | 15,081 iterations, 1.16786 ns | 9,178 iterations, 1.16794 ns |
| the march writes from reset's release: 69 cycles, 1390 ns, not 72 and 1470 ns | 45,128 iterations (CI run of commit 9fa7a04), bits 512, read energy 2.65603 pJ | 43,538, bits 512, 2.65583 pJ; the order and hold figures within 0.1 ps, t_latch_close 0.21686 to 0.21729 ns |
| read_energy_ones from stored words | 2.93076 pJ | 2.9305 pJ (before C11 and E3) |

Not cut: the model bench's UGDN runs keep their ramp in 64000 steps, twice
the ugdn bench's 32000 (S6: every step count and method tried stopped some
run at the keeper's flip); the ugdn bench's own 32000-step runs 53.8
CPU-minutes. Each fault already aims at the only bench of its row. The
keeper's redesign took off the 30 % of MOS that it was expected to (the
march to 28 to 31 minutes a corner); 200 CPU-minutes and 30 minutes on 8
cores are not reached: the march's five corners and the UGDN runs' step
counts are what is left.

## Set-up and use

The project needs, on the machine: ngspice, xschem, Magic, Yosys, Icarus
Verilog, OpenROAD with the kit's flow at `$FLOW_HOME`, GNU make, Python 3,
KLayout's Python module (`$PYTHON_EXE`), the IHP SG13G2 kit at
`$PDK_ROOT`, and `signoff`, the project's sign-off tool
(`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off; `SIGNOFF OPEN` means that everything that fails stands in
`signoff/pending`.

    make march      # builds everything from source (cells, layout, controller), then the main job: the typical march
    make test       # the project's tests (measurement code, generators, rule script, controller self-check, the logic benches' own tests, the reset-write judgement)

`.ci/run` does what CI does: installs what it uses, builds from source, runs
`make test`, then `signoff run` on each configuration in `signoff/`
(`column.toml`, then `swakeep.toml`), and prints `signoff/pending`. Longer
runs outside CI: `make crossings` (doc/crossings.md), `make keeper-sweep`,
`make keeper-share`, `make bank60`, `make ugdn-temp` (UGDN of every code
against temperature), `make model-corners` (the model bench at the five
corners), `make datasheet-plots` (the datasheet's plots from CI's runs and
those two; gnuplot is installed when missing), `make capture` (the inputs'
capture set-up and hold by bisection at ss_hot and ff_hot), `make
reset-write` (a reset inside a write, whole macro at tt), `make ci-cost
CI_RUN=...` (doc/ci-cost.md from a CI run's build/signoff folders), and
`signoff sim signoff/swakeep.toml decoder --corner CORNER` (controller and
decoder timing).

## Pins and timing

| pin | dir | function |
|---|---|---|
| CLK | in | 50 MHz; one operation a cycle, started by the rising edge; CLK high is the access phase |
| RST_N | in | asynchronous reset of the controller, released synchronously; reset selects keeper code 3; an access in whose high phase RST_N falls finishes whole; after VDD rises, held low at least 20 us (the keepers' bias settles) |
| ME, WE | in | macro enable; write (1) or read (0) |
| ADDR[3:0] | in | row address |
| DIN[15:0] | in | write data |
| DOUT[15:0] | out | read data, DOUT = Q; held until the output latch opens in the next read (the replica row's EN_FAR and a delay cell after the edge), then the new word |
| BAND[1:0] | in | keeper band code (0: -40 to 0 C, 1: 0 to 45 C, 2: 45 to 85 C, 3: 85 to 125 C), asynchronous, its bits skewed by at most 10 cycles; a stronger code in force for reads from the third rising edge after it settles, a weaker one from the 14th |
| VDD, VSS | | one supply, 1.08 to 1.32 V |

| parameter | stated |
|---|---|
| clock | 50 MHz, high phase 10 ns, one operation a cycle |
| set-up of ADDR, ME, WE, DIN before CLK's rise | 0.6 ns |
| hold of every input after CLK's rise | 0.5 ns |
| read access, CLK's rise to DOUT | 4.0 ns (the specification's, slow, 1.08 V, 125 C) |
| DOUT valid | from the access time after a read's edge to the next read's edge |

Timing and energy figures are for 20 fF of wire and one sg13g2_dfrbpq_1 D
input on each DOUT pin. The read energy includes that load's charge.

The figures measured at each corner, with their runs, are in
doc/datasheet.md (Timing).

## Review

Both design reviews of the plan (DR-1 to DR-17), the review of the built
macro (DR-18 to DR-21) and that of the compact keeper plan (DR-22 to DR-26), each case with its severity, fix, the test or run
that covers it and where it stands, are in one table: `doc/design_review.rst`.

## Open items

`signoff/pending` lists every row not met; CI prints it. It holds the two
stretch rows, both unmet (cold speed-up: out of reach, three attempts;
leakage: about 7 nA a bit in the cells by analysis, three attempts, and
2.29 nA a bit of the bias branch).

Not signed off yet: the CI run of commit 2358a0b failed ugdn_column in
signoff/column.toml (kbias, in the column's ugdn bench, had no layout) and
could not apply the read-stack fault (its patch). Since then kbias is drawn
and `signoff run signoff/column.toml` signs off on its own (SIGNOFF PASS,
run outside CI on the tree of commit 5e4bc46: ugdn_column 254.9, 273.8,
152.9 mV at tt, ss_hot, ff_hot with the extracted kbias); the patch is
mended, and its access entry is no longer caught (3.851 ns against 4.0 ns in
its fault run outside CI, whose verdict timed out:
the compact column is faster; listed in signoff/pending, design notes L7).
No CI run has been made on these commits: until one signs off both
configurations, this version is not released.

Known limits that no row judges:
- CI's cost is over its goal (above).
- The replica row's load is typed in from the extracted column (18.77 fF
  on RWL_R, 22.73 fF on WWL_R, spice/decoder.spice); no check compares it
  with the extraction if the layout changes (design notes, C10).
- The model bench's UGDN runs use a ramp twice as fine as the ugdn bench's:
  every coarser setting tried stopped some run at the keeper's flip, and
  the cause is not found (design notes, S6).
- RST_N falling inside the inputs' set-up and hold window around CLK's rise
  is not characterised; the datasheet asks that it stay outside.
- The capture set-up and hold come from `make capture` on commit 72b5a6e,
  before the replica's load and the controller's repairs of this version;
  the access at ff_hot, sf_cold and fs_hot from the model bench on commit
  9fa7a04 (datasheet, Timing).
- The controller's flow builds no clock tree, so the CLK port drives 13
  loads and the data latches' AND gate (u_latch_gd, an x2 cell) 16, against
  the kit's fanout of 8 (flow's report, CI run of commit 1aff2e3); latch
  ends that borrow time at slack 0 are left out of the flow's setup figure
  (flow/report.tcl, no unit test); the ugdn bench stops at ff, 1.32 V,
  -40 C with code 3 (design notes, S4); no wire resistance is extracted.
- kbias's decoupling device is 40/40 um, 1600 um2 of gate, about 14 % of
  the macro's estimated area, for the bias line's kick (design notes, K8);
  RST_N must then stay low 20 us after VDD (K9).
- The cold codes hold more than their bands need, code 0 more than 30 mV
  more (design notes, K10): the compact periphery's limiter range.
- The whole-macro benches run only on the extracted column: the stimulus
  writes the array's start state in its names (design notes, S11).
- A new planted slip for read access is wanted: the read-stack fault's
  access entry is no longer caught (design notes, L7; signoff/pending).

## Files

- `cells/` leaf cells (xschem), `spice/` the levels above, `layout/` the
  Magic scripts, `rtl/` and `syn/` the controller and its synthesis,
  `benches/` the ngspice decks, `meas/` the measurement code that turns
  waveforms and layouts into figures (and the plot generators), `tests/` its
  tests, the controller's self-check and the planted faults, `signoff/` the
  configurations, the locked limits files (copies, unchanged) and the
  pending list, `doc/` the datasheet, the design notes (every design failure
  with its cause and fix), the keeper sizing, the crossings, the review
  table and CI's cost table (generated by `make ci-cost`).
