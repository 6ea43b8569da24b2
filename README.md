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

Swakeep has no feedback amplifier and no self-biased block (no bias
generator, reference or regulator): the specification's stability and
start-up checks have nothing to judge here.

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
 |  -> KEN_N[3:1] (updated at CLK's fall only; reset: code 3)      |
 +--+-----------+------------^-------+-------------+---------------+
    | A_L[3:0]  | RWL_EN     | EN_FAR| D_L, WEN    | PRE_N LAT_EN KEN_N[3:1]
    |           | WWL_EN     |       |             | (en_driver each; LAT_EN buf_2)
 +--v-----------v------------+-+  +--v-----------+ |
 | decoder: predec2to4 x2,     |  | write_driver | x16
 | en_driver x2, row_driver x16|  +--+--------+--+ |
 | replica row (17th driver,   |     | WBL    | WBLB
 | 16 cells of load) -> EN_FAR |  +--v--------v----v------------------+
 +--+--------------------------+  | column x16 (drawn, extracted)      |
    | RWL[15:0] WWL[15:0]         |  8 bitcell8t - LBL_U - lbl_periph -+-> GBL
    +---------------------------> |  8 bitcell8t - LBL_L - lbl_periph -+    |
                                  |  gbl_out: precharge, keeper, latch -> DOUT
                                  +------------------------------------+
```

| block | kind | file | what it is |
|---|---|---|---|
| bitcell8t | xschem leaf | cells/bitcell8t.sch | 6T core (pull-up 0.15/0.30 um, pull-down and access 0.20/0.13 um) and a two-NMOS read stack gated by Q (0.50/0.13 um); a stored 1 conducts, DOUT = Q |
| lbl_periph | xschem leaf | cells/lbl_periph.sch | LBL precharge; keeper legs A (always on), B, C, D, each a supply-side limiter (61, 61, 61, 8 um long), an enable and a 2 um keeper gated by LBLN; high-trip local inverter; GBL pull-down with a PRE_N footer |
| gbl_out | xschem leaf | cells/gbl_out.sch | GBL precharge and keeper, high-skew inverter, non-inverting output latch (transparent while LAT_EN), DOUT driver; sized for the later bank's 60 fF GBL |
| write_driver | xschem leaf | cells/write_driver.sch | WBL = D & WEN, WBLB = !D & WEN; both low in reads |
| predec2to4, row_driver, en_driver | xschem leaves | cells/ | static predecoder; NAND3 and driver for RWL and WWL; hand-sized line driver |
| column | SPICE and layout | spice/column.spice, layout/column.tcl | 16 bitcells on two 8-cell LBLs, two lbl_periph, gbl_out; drawn in Magic (layout/*.tcl), 4.0 x 209.4 um |
| decoder | SPICE | spice/decoder.spice | predecoders, RWL_EN and WWL_EN drivers, 16 row drivers, the replica row whose far end gives EN_FAR |
| swakeep | SPICE | spice/swakeep.spice | the macro top: controller, decoder, 16 columns, 16 write drivers, line drivers, wires |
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

Figures from CI: `.ci/run` on a clean clone of commit 9fa7a04 (2026-12-25,
empty HOME, alone on the machine: 77.3 min on 8 cores, 480 CPU-minutes of
user and system time in all, build, tests, simulations and flow together;
verdicts SIGNOFF PASS for `signoff/column.toml` and for
`signoff/swakeep.toml`; the two stretch rows are printed unmet and gate
nothing). 77 minutes is over the 30 aimed at, and 480 CPU-minutes would not
fit a machine of 2 cores within 120 minutes: CI's cost is still open.
"Extracted column" means that the bench simulated all 16 columns (or the one
column) from the drawn column's netlist as Magic extracted it with
capacitance; the rest of the macro (decoder, controller, write drivers, line
drivers) is schematic, with estimated wires. Signoff's own table
(spec/values.csv) labels every row of the kind-models configuration
"schematic"; the runs' netlists show the extracted column. "Model" is the
timed model rtl/swakeep_model.sv with its terms from the block runs at the
corner (the model bench).

| row | limit | figure | where | source | status |
|---|---|---|---|---|---|
| read_access_hot: CLK pin to the last DOUT bit, code 3 | at most 4.0 ns | 1.902 ns | ss, 1.08 V, 125 C | extracted column | met |
| ugdn_hot: UGDN, code 3 | at least 120 mV | 151.6 mV | ff, 1.32 V, 125 C | extracted column | met |
| ugdn_band2, band1, band0 | at least 120 mV | 151.7 mV, 193.1 mV, 228.1 mV | ff, 1.32 V, at 90, 50, 5 C | extracted column | met |
| ugdn_column (signoff/column.toml) | at least 120 mV | 151.6, 298.4, 291.2 mV (ff_hot, ss_hot, tt) | three corners, each with its code | extracted column | met |
| column DRC, LVS | zero errors, a match | 0 errors; match (314 devices) | | layout | met |
| hold_snm: mean minus 3 sigma | at least 120 mV | 368.8 mV | tt, 1.08 V, 125 C, 50 mismatch samples | schematic bitcell | met |
| write_time: worst sample | at most 1.5 ns | 0.285 ns | ss, 1.08 V, -40 C, 50 mismatch samples | schematic bitcell | met |
| function_tt: correct bit reads | 512 of 512 | 512 | tt | extracted column | met |
| function_corners | 512 of 512 | 512 at each of the five corners | tt, ss_hot, ff_hot, sf_cold, fs_hot | extracted column | met |
| read_energy: a checkerboard word | at most 3 pJ | 2.66 pJ | tt, 1.2 V, 27 C | extracted column | met |
| model_access: the model's read access against the transistors' | at most 10 % | 1.85 % (tt), 3.28 % (ss_hot) | tt, ss_hot, the corner's code | model against extracted column | met |
| logic_bench: failed checks | 0 | 0 in 59323 checks | logic simulation | model with the controller's RTL | met |
| logic_reset: unknown outputs after reset | 0 | 0 | logic simulation | controller's netlist | met |
| flow_violations: detailed-routing violations | 0 | 0 | OpenROAD flow | controller layout | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.080 ns, 0.017 ns | slow Liberty corner, 5 % derate | controller layout | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 0.384 ns, 0.168 ns | fast Liberty corner, 5 % derate | controller layout | met |
| rule_latchup: farthest N+ from a substrate tie | at most 20 um | 3.53 um | column GDS | layout, own rule script | met |
| rule_wide_space: least space beside a wide line less its rule | at least 0 um | 1.0 um (the script's cap: no wide line has a neighbour within its space plus 1 um) | column GDS | layout, own rule script | met |
| cold_speedup (stretch) | at least 15 % | -0.09 % (the output latch's late opening sets the access at every code) | tt, -40 C | extracted column | unmet, out of reach: three attempts, bound 4.48 % (pending) |
| leakage (stretch) | at most 2 nA a bit | 7.81 nA | ff, 1.32 V, 125 C | schematic bitcells | unmet, floor about 7 nA by analysis, three attempts (pending) |
| own: read_energy_ones, 16 ones read after 16 ones | at most 3 pJ | 2.93 pJ | tt, 1.2 V, 27 C | extracted column | met |
| own: model_access_hot, the model's own read access | at most 4.0 ns | 1.964 ns | ss, 1.08 V, 125 C, code 3 | model | met |
| own: ugdn_hot_mismatch, worst of 20 samples | at least 120 mV | 136.1 mV | ff, 1.32 V, 125 C, code 3 | extracted column | met |
| own: write_kept, value held after the write closes | at least 600 mV | 1080 mV in every sample | ss, 1.08 V, -40 C, 50 samples | schematic bitcell | met |
| own: order_enfar_pren, order_enfar_latch, order_laten_gbl | at least 0 ns | 0.253, 0.110, 0.623 ns (least, each at ff_hot) | every corner | extracted column | met |
| own: hold_time, latest input-latch close | at most 0.5 ns | 0.337 ns | ss_hot, the latest of five corners | extracted column | met |
| own: setup_time, address decode less CLK to the enables | at most 0.6 ns | 0.432 ns | ss_hot, the latest of five corners | decoder bench, schematic | met |

Planted faults, each a patch that signoff applies to a copy, all caught in
that run: leg D's enable tied to VDD in the schematic and the drawing
(tests/faults/legd_enable_vdd.patch) fails ugdn_hot (92.4 mV at ff_hot); the
read stack drawn at the keeper's channel length (tests/faults/read_stack_keeper_l.patch)
fails read_access_hot (4.127 ns at ss_hot) and the model's own model_access_hot
(4.307 ns at ss_hot); KEN_N's clock gate on CLK instead of its inverse, so
that KEN_N moves at CLK's rise (tests/faults/ken_n_rising_edge.patch), fails
logic_bench (1404 failed checks); the LBL strap drawn onto the GBL track
(tests/faults/lbl_strap_on_gbl.patch) fails the column's LVS.

## Set-up and use

The project needs, on the machine: ngspice, xschem, Magic, Yosys, Icarus
Verilog, OpenROAD with the kit's flow at `$FLOW_HOME`, GNU make, Python 3,
KLayout's Python module (`$PYTHON_EXE`), the IHP SG13G2 kit at
`$PDK_ROOT`, and `signoff`, the project's sign-off tool
(`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off; `SIGNOFF OPEN` means that everything that fails stands in
`signoff/pending`.

    make march      # builds everything from source (cells, layout, controller), then the main job: the typical march
    make test       # the project's tests (measurement code, generators, rule script, controller self-check)

`.ci/run` does what CI does: installs what it uses, builds from source, runs
`make test`, then `signoff run` on each configuration in `signoff/`
(`column.toml`, then `swakeep.toml`), and prints `signoff/pending`. Longer
runs outside CI: `make crossings` (doc/crossings.md), `make keeper-sweep`,
`make keeper-share`, `make bank60`, `make ugdn-temp` (UGDN of every code
against temperature), `make model-corners` (the model bench at the five
corners), `make datasheet-plots` (the datasheet's plots from CI's runs and
those two; gnuplot is installed when missing), and `signoff sim
signoff/swakeep.toml decoder --corner CORNER` (controller and decoder
timing).

## Pins and timing

| pin | dir | function |
|---|---|---|
| CLK | in | 50 MHz; one operation a cycle, started by the rising edge; CLK high is the access phase |
| RST_N | in | asynchronous reset of the controller, released synchronously; reset selects keeper code 3 |
| ME, WE | in | macro enable; write (1) or read (0) |
| ADDR[3:0] | in | row address |
| DIN[15:0] | in | write data |
| DOUT[15:0] | out | read data, DOUT = Q; held until the output latch opens in the next read (the replica row's EN_FAR and a delay cell after the edge), then the new word |
| BAND[1:0] | in | keeper band code (0: -40 to 0 C, 1: 0 to 45 C, 2: 45 to 85 C, 3: 85 to 125 C), asynchronous, slow; in force about three cycles after it settles |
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

Both design reviews of the plan (DR-1 to DR-17), each case with its
severity, fix, the test or run that covers it and where it stands, are in
one table: `doc/design_review.rst`.

## Open items

`signoff/pending` lists every row not met; CI prints it. It holds the two
stretch rows, both unmet (cold speed-up: out of reach, three attempts;
leakage: about 7 nA a bit by analysis, three attempts). The worst-data read
energy (own row read_energy_ones) is met since the output latch opens from
the replica row through a delay cell (doc/design-notes.md, E2): DOUT holds
its word until the new one is in, at the cost of access (1.520 ns at ss_hot
in the CI run of commit 1bc849d, 1.902 ns now) and of the cold speed-up,
which the keeper code no longer moves.

Known limits that no row judges: the controller's flow builds no clock tree,
so the CLK port drives 13 loads and the data latches' AND gate (u_latch_gd,
an x2 cell) 16, against the kit's fanout of 8 (flow's report, CI run of
commit 9fa7a04); latch ends that borrow time at slack 0 are left out of the
flow's setup figure (flow/report.tcl, no unit test); the ugdn bench stops at
ff, 1.32 V, -40 C with code 3 (design notes, S4).

## Files

- `cells/` leaf cells (xschem), `spice/` the levels above, `layout/` the
  Magic scripts, `rtl/` and `syn/` the controller and its synthesis,
  `benches/` the ngspice decks, `meas/` the measurement code that turns
  waveforms and layouts into figures (and the plot generators), `tests/` its
  tests, the controller's self-check and the planted faults, `signoff/` the
  configurations, the locked limits files (copies, unchanged) and the
  pending list, `doc/` the datasheet, the design notes (every design failure
  with its cause and fix), the keeper sizing, the crossings and the review
  table.
