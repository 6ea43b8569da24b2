# Swakeep

Swakeep is a 16-word by 16-bit 8T SRAM hard macro on IHP SG13G2 (sg13_lv
devices, 1.2 V, 1.08 to 1.32 V, -40 to 125 C), the line buffer of an
image-sensor readout chip. Its local-bitline keeper is sized by temperature
band instead of for the hottest case: a 2-bit band code on pins, from the
chip's own sensor, enables one to four keeper legs, each code the weakest
keeper that holds the noise margin (UGDN) in its band. Every block is
transistors: xschem leaf cells, hand-written SPICE levels above them, and a
SystemVerilog controller synthesised onto the kit's standard cells. This is
the first cut: the macro reads and writes at every corner; nothing is drawn
yet (see "Open items").

## Block diagram

```
 CLK RST_N ME WE ADDR[3:0] DIN[15:0] BAND[1:0]
  |    |    |  |     |         |        |
 +v----v----v--v-----v---------v--------v--------------------------+
 | swakeep_ctrl (rtl/swakeep_ctrl.sv -> kit sg13g2 cells)          |
 |  input latches (gate !CLK & !EN_FAR & !LAT_EN; data latches     |
 |  only ahead of a write), clock gates RWL_EN WWL_EN LAT_EN,       |
 |  PRE_N = CLK | EN_FAR | LAT_EN, WEN latched, band synchroniser  |
 |  -> KEN_N[3:1] (updated at CLK's fall only; reset: code 3)       |
 +--+-----------+------------^-------+-------------+---------------+
    | A_L[3:0]  | RWL_EN     | EN_FAR| D_L, WEN    | PRE_N LAT_EN KEN_N[3:1]
    |           | WWL_EN     |       |             | (en_driver each)
 +--v-----------v------------+-+  +--v-----------+ |
 | decoder: predec2to4 x2,     |  | write_driver | x16
 | en_driver x2, row_driver x16|  +--+--------+--+ |
 | replica row (17th driver,   |     | WBL    | WBLB
 | 16 cells of load) -> EN_FAR |  +--v--------v----v------------------+
 +--+--------------------------+  | column x16 (spice/column.spice)    |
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
| column | SPICE | spice/column.spice | 16 bitcells on two 8-cell LBLs, two lbl_periph, gbl_out, estimated wires |
| decoder | SPICE | spice/decoder.spice | predecoders, RWL_EN and WWL_EN drivers, 16 row drivers, the replica row whose far end gives EN_FAR |
| swakeep | SPICE | spice/swakeep.spice | the macro top: controller, decoder, 16 columns, 16 write drivers, line drivers, wires |
| swakeep_ctrl | SystemVerilog | rtl/swakeep_ctrl.sv | synthesised by syn/swakeep_ctrl.tcl; build/ctrl/swakeep_ctrl.spice is simulated with the kit's cell netlists |

## Results

RESULTS_TABLE

## Set-up and use

The project needs, on the machine: ngspice, xschem, Yosys, Icarus Verilog,
GNU make, Python 3, the IHP SG13G2 kit at `$PDK_ROOT`, and `signoff`, the
project's sign-off tool (`signoff help`). Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that fails stands in `signoff/pending`.

    make march      # builds everything from source, then the main job: the typical march
    make test       # the project's tests (measurement code, generators, controller self-check)

`.ci/run` does what CI does: installs what it uses, builds from source, runs
`make test`, then `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`. Longer runs outside CI: `make keeper-sweep`,
`make keeper-share`, `make bank60`, and `signoff sim signoff/swakeep.toml
decoder --corner CORNER` (controller and decoder timing).

## Pins and timing

| pin | dir | function |
|---|---|---|
| CLK | in | 50 MHz; one operation a cycle, started by the rising edge; CLK high is the access phase |
| RST_N | in | asynchronous reset of the controller, released synchronously; reset selects keeper code 3 |
| ME, WE | in | macro enable; write (1) or read (0) |
| ADDR[3:0] | in | row address |
| DIN[15:0] | in | write data |
| DOUT[15:0] | out | read data, DOUT = Q; held until the next read |
| BAND[1:0] | in | keeper band code (0: -40 to 0 C, 1: 0 to 45 C, 2: 45 to 85 C, 3: 85 to 125 C), asynchronous, slow; in force about three cycles after it settles |
| VDD, VSS | | one supply, 1.08 to 1.32 V |

TIMING_TABLE

## Review

The plan's design review (DR-1 to DR-13) and the second review's cases
(issue 4, doc/design_review.rst), with the test or run that answers each:

REVIEW_TABLE

## Open items

`signoff/pending` lists every row not met and every part not built yet; CI
prints it. In short: the timed model and its agreement row, the logic bench,
the reset test, the controller's flow, the column's layout with its own
configuration (DRC, LVS, extraction) and rule script, three of the four
planted faults, and the two stretch rows, which are unmet (cold speed-up
1.7 %, leakage 7.8 nA a bit).

## Files

- `cells/` leaf cells (xschem), `spice/` the levels above, `rtl/` and `syn/`
  the controller and its synthesis, `benches/` the ngspice decks, `meas/` the
  measurement code that turns waveforms into figures, `tests/` its tests,
  the controller's self-check and the planted faults, `signoff/` the
  configuration, the locked limits file (a copy, unchanged) and the pending
  list, `docs/design-notes.md` every design failure with its cause and fix,
  `docs/keeper-sweep.md` the keeper sizing, `doc/design_review.rst` the
  second review's cases, `docs/datasheet.md` the datasheet.
