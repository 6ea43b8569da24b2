# Swakeep

Swakeep is a 16-word by 16-bit 8T SRAM hard macro on IHP SG13G2 (sg13_lv
devices, 1.2 V, 1.08 to 1.32 V, -40 to 125 C), the line buffer of an
image-sensor readout chip. Its local-bitline keeper is sized by temperature
band instead of for the hottest case: a 2-bit band code on pins, from the
chip's own sensor, enables one to four keeper legs, each code the weakest
keeper that holds the noise margin (UGDN) in its band. Every block is
transistors: xschem leaf cells, hand-written SPICE levels above them, and a
SystemVerilog controller synthesised onto the kit's standard cells. The
column (16 bitcells, both local-bitline peripheries and the GBL end) is
drawn in Magic and simulated from its extracted netlist in every
whole-macro bench. A timed SystemVerilog model (rtl/swakeep_model.sv) takes
its terms from block runs at each corner and is held to the transistors; the
controller is checked by a self-checking logic bench, a reset test of its
netlist and the kit's OpenROAD flow. The datasheet is doc/datasheet.md.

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
| kbias | xschem leaf | cells/kbias.sch | the keepers' bias: reference NMOS 0.15/40 um (gate on VDD) into the diode 2.4/1.5 um, VBP decoupled to VDD by a 40/40 um PMOS; one for the macro, not drawn |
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
`build/gds/` by `make layout`. The column is 4.0 x 209.36 um (837.4 um2;
signoff's `column.area_um2`, 868.97 um2, is the bounding box with the wells'
and implants' overhang): the bitcell is 4.0 x 2.90 um, each lbl_periph
4.0 x 76.6 um, gbl_out 4.0 x 9.76 um. The two peripheries take 73.2 % of the
column, the 16 bitcells 22.2 %, gbl_out 4.7 %: the keeper legs' limiters,
61 um of channel each as 23 series segments, set the periphery's height.
The upper periphery is the lower one mirrored about the array; the four
keeper legs are drawn alike; every cell has its substrate and well ties.
`signoff run signoff/column.toml` checks it alone: DRC (the kit's deck),
LVS, extraction, the ugdn bench on the extracted netlist, and the planted
layout fault.

## Results

Figures from CI: `.ci/run` on a clean clone of commit 1aff2e3 (2026-12-25,
empty HOME, alone on the machine but for one 8-minute single-thread run in
its first minutes: 61.3 min on 8 cores, 384 CPU-minutes of user and system
time in all, build, tests, simulations and flow together; verdicts SIGNOFF PASS for
`signoff/column.toml` and for `signoff/swakeep.toml`; the two stretch rows
are printed unmet and gate nothing). CI's cost is over its goal: see "CI's
cost" below.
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
| read_access_hot: CLK pin to the last DOUT bit, code 3 | at most 4.0 ns | 1.930 ns | ss, 1.08 V, 125 C | extracted column | met |
| ugdn_hot: UGDN, code 3 | at least 120 mV | 151.6 mV | ff, 1.32 V, 125 C | extracted column | met |
| ugdn_band2, band1, band0 | at least 120 mV | 151.7 mV, 193.1 mV, 228.1 mV | ff, 1.32 V, at 90, 50, 5 C | extracted column | met |
| ugdn_column (signoff/column.toml) | at least 120 mV | 151.6, 298.4, 291.2 mV (ff_hot, ss_hot, tt) | three corners, each with its code | extracted column | met |
| column DRC, LVS | zero errors, a match | 0 errors; match (314 devices) | | layout | met |
| hold_snm: mean minus 3 sigma | at least 120 mV | 368.8 mV | tt, 1.08 V, 125 C, 50 mismatch samples | schematic bitcell | met |
| write_time: worst sample | at most 1.5 ns | 0.310 ns | ss, 1.08 V, -40 C, 50 mismatch samples | schematic bitcell | met |
| function_tt: correct bit reads | 512 of 512 | 512 | tt | extracted column | met |
| function_corners | 512 of 512 | 512 at each of the five corners | tt, ss_hot, ff_hot, sf_cold, fs_hot | extracted column | met |
| read_energy: a checkerboard word | at most 3 pJ | 2.65 pJ | tt, 1.2 V, 27 C | extracted column | met |
| model_access: the model's read access against the transistors' | at most 10 % | 1.72 % (tt), 2.83 % (ss_hot) | tt, ss_hot, the corner's code | model against extracted column | met |
| logic_bench: failed checks | 0 | 0 in 2044705 checks | logic simulation | model with the controller's RTL | met |
| logic_reset: unknown outputs after reset | 0 | 0 | logic simulation | controller's netlist | met |
| flow_violations: detailed-routing violations | 0 | 0 | OpenROAD flow | controller layout | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.099 ns, 0.024 ns | slow Liberty corner, 5 % derate | controller layout | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 0.393 ns, 0.163 ns | fast Liberty corner, 5 % derate | controller layout | met |
| rule_latchup: farthest N+ from a substrate tie | at most 20 um | 3.53 um | column GDS | layout, own rule script | met |
| rule_wide_space: least space beside a wide line less its rule | at least 0 um | 1.0 um (the script's cap: no wide line has a neighbour within its space plus 1 um) | column GDS | layout, own rule script | met |
| cold_speedup (stretch) | at least 15 % | -0.11 % (the output latch's late opening sets the access at every code) | tt, -40 C | extracted column | unmet, out of reach: three attempts, bound 4.48 % (pending) |
| leakage (stretch) | at most 2 nA a bit | 7.81 nA | ff, 1.32 V, 125 C | schematic bitcells | unmet, floor about 7 nA by analysis, three attempts (pending) |
| own: read_energy_ones, 16 ones read after 16 ones | at most 3 pJ | 2.92 pJ | tt, 1.2 V, 27 C | extracted column | met |
| own: model_access_hot, the model's own read access | at most 4.0 ns | 1.984 ns | ss, 1.08 V, 125 C, code 3 | model | met |
| own: ugdn_hot_mismatch, worst of 20 samples | at least 120 mV | 136.1 mV | ff, 1.32 V, 125 C, code 3 | extracted column | met |
| own: write_kept, value held after the write closes | at least 600 mV | 1080 mV in every sample | ss, 1.08 V, -40 C, 50 samples, closing 0.474 ns after WWL (the macro's least) | schematic bitcell | met |
| own: order_enfar_pren, order_enfar_latch, order_laten_gbl | at least 0 ns | 0.253, 0.109, 0.630 ns (least, each at ff_hot) | every corner | extracted column | met |
| own: order_wwl_write, order_rwl_pren: the accessed row's WWL (10 %) to the first move of a write bitline or D_L; its RWL (10 %) to PRE_N's fall | at least 0 ns | 0.474, 0.262 ns (least, each at ff_hot) | every corner | extracted column | met |
| own: hold_time, latest input-latch close | at most 0.5 ns | 0.337 ns | ss_hot, the latest of five corners | extracted column | met |
| own: setup_time, address decode less CLK to the enables | at most 0.6 ns | 0.432 ns | ss_hot, the latest of five corners | decoder bench, schematic | met |

Outside CI, on the controller and decoder as transistors (`make capture`,
schematic, on commit 72b5a6e): the inputs' capture set-up and hold by
bisection at ss_hot and ff_hot, least margin 0.153 ns to the stated 0.5 ns
(DIN's hold at ss_hot); the table is in doc/datasheet.md (Timing). `make
reset-write` (whole macro at tt, extracted column, work tree of commit
cadff25): reset falling 2.03 ns into a write leaves the written word and
its two neighbours whole.

Planted faults, each a patch that signoff applies to a copy, all caught in
that run: leg D's enable tied to VDD in the schematic and the drawing
(tests/faults/legd_enable_vdd.patch) fails ugdn_hot (92.4 mV at ff_hot); the
read stack drawn at the keeper's channel length (tests/faults/read_stack_keeper_l.patch)
fails read_access_hot (4.083 ns at ss_hot) and the model's own model_access_hot
(4.329 ns at ss_hot); KEN_N's clock gate on CLK instead of its inverse, so
that KEN_N moves at CLK's rise (tests/faults/ken_n_rising_edge.patch), fails
logic_bench (10036 failed checks); the LBL strap drawn onto the GBL track
(tests/faults/lbl_strap_on_gbl.patch) fails the column's LVS.

## CI's cost

The goal: `.ci/run` within 30 minutes on 8 cores, and its simulations within
200 CPU-minutes, so that CI stays inside 120 minutes on 2 cores. Neither is
met. In the CI run of commit 1aff2e3: 61.3 minutes on 8 cores, and its
173 simulations 421 CPU-minutes as the sum of their wall times (415 by
ngspice's own analysis time), against 384 CPU-minutes of user and system
time for the whole run: at times signoff ran more single-thread runs than
there are cores (eight at once, and the model bench two of its own), so a
run's wall time holds some waiting and the 421 overstate the CPU by up to
about a tenth (doc/ci-cost.md, every simulation with its wall time, time
points, Newton iterations and MOS count, made by `make ci-cost` from that
run's folders). The run before, of commit 9fa7a04, took
77.3 minutes and 480 CPU-minutes of user and system time. At 384
CPU-minutes a machine of 2 cores would need more than 190 minutes: CI does
not yet fit the 120 minutes there.

Where the time goes (doc/ci-cost.md, by bench): the march 186.3 CPU-minutes (five runs), the model bench 76.1 (of which its eight UGDN runs about 45 and its two whole-macro accesses about 22), the ugdn bench 52.4 (its 20 mismatch samples and four rows), the read-stack fault on the model bench 27.8 and on the access bench 7.9, access_codes 16.9, write 13.9 (50 samples), decoder 10.3, access 10.2, read_energy_ones 8.3, the column's ugdn 8.2, the leg-D fault 2.0, hold_snm 0.3.

The march alone is 186 CPU-minutes: five corners of about 36 minutes
each on one core, which run at once, so no CI on 8 cores ends before the
longest march, the build before it and the faults after it. A whole-macro
bench simulates 7,544 MOS (the macro's 6,928, of which 5,024 in the 16
columns and 2,304 of those in the keeper limiters' series segments; 104 in
the bench's pin buffers and 512 in the DOUT loads' flip-flops), at about
8.5 us a MOS and Newton iteration.

Cut in this change, with no row eased, no corner dropped and every load
still transistors (scratch runs at tt on the extracted column, outside CI,
before and after, side by side; S6, S9, S10 are design notes):

| cut | before | after |
|---|---|---|
| access benches store their words by `.ic` and write nothing; reset, the wait for the code and the reads only (S9) | access: 12,353 iterations, t_access 1.1677 ns | 15,081 iterations, 1.1679 ns: the wait for a weaker code (C11) costs more than the writes saved |
| the same, reset and the wait at reltol 1e-3, the reads at 1e-4 (S10) | 15,081 iterations, 1.16786 ns | 9,178 iterations, 1.16794 ns |
| the march writes from reset's release: 69 cycles, 1390 ns, not 72 and 1470 ns | 45,128 iterations (CI run of commit 9fa7a04), bits 512, read energy 2.65603 pJ | 43,538, bits 512, 2.65583 pJ; the order and hold figures within 0.1 ps, t_latch_close 0.21686 to 0.21729 ns |
| read_energy_ones from stored words | 2.93076 pJ | 2.9305 pJ (before C11 and E3) |

Not cut: the model bench's UGDN runs keep their ramp in 64000 steps, twice
the ugdn bench's 32000 (S6: every step count and method tried stopped some
run at the keeper's flip; the figures agreed within 0.02 mV where they ran),
about 45 of the model bench's 76 (and 16 more in the read-stack fault's model run) CPU-minutes; the ugdn bench's own 32000-step runs 52 CPU-minutes.
Each fault already aims at the only bench of its row; the read-stack
fault's model run is the whole model bench at ss_hot. Every whole-macro
bench saves only the nodes that its post script reads (the march's new
order rows added 35).

What is left, and what the keeper's redesign is expected to take off: the
limiters as single long devices (128 in place of 2,304) remove 2,176 of the 7,544 MOS of every
whole-macro run, about 30 % of each: the march to about 25 minutes a corner
and the simulations to about 340 CPU-minutes if the iterations stay as
they are; the UGDN runs' cost falls only once their stop at the flip is
understood. 200 CPU-minutes and 30 minutes on 8 cores are not reached by
either alone.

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
| RST_N | in | asynchronous reset of the controller, released synchronously; reset selects keeper code 3; an access in whose high phase RST_N falls finishes whole |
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

The figures measured at each corner, with their runs, are in
doc/datasheet.md (Timing).

## Review

Both design reviews of the plan (DR-1 to DR-17) and the review of the built
macro (DR-18 to DR-21), each case with its severity, fix, the test or run
that covers it and where it stands, are in one table: `doc/design_review.rst`.

## Open items

`signoff/pending` lists every row not met; CI prints it. It holds the two
stretch rows, both unmet (cold speed-up: out of reach, three attempts;
leakage: about 7 nA a bit by analysis, three attempts).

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
- DR-21 (the cold codes stronger than their bands need) is left to the
  keeper's redesign.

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
