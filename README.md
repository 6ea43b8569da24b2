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

Figures from `signoff run signoff/swakeep.toml` in CI (`.ci/run` on a clean
clone of commit 119b45a, 2026-12-24, 25 min on 8 cores). Every figure is
from the schematic: leaf cells netlisted by xschem, the levels above with
estimated wires. No column is drawn yet, so the rows that the specification
sets on the extracted column (read access, UGDN at 125 C, cold speed-up) ran
on the schematic column; none comes from the model, which is not built yet.

| row | limit | figure | where | status |
|---|---|---|---|---|
| read_access_hot: CLK pin to the last DOUT bit, code 3 | at most 4.0 ns | 1.375 ns | ss, 1.08 V, 125 C | met on the schematic (extracted column pending) |
| ugdn_hot: UGDN, code 3 | at least 120 mV | 151.0 mV | ff, 1.32 V, 125 C | met on the schematic (extracted column pending) |
| ugdn_band2, band1, band0 | at least 120 mV | 150.9, 192.6, 227.8 mV | ff, 1.32 V, at 90, 50, 5 C | met |
| hold_snm: mean minus 3 sigma | at least 120 mV | 368.8 mV (mean 397.4, sigma 9.5) | tt, 1.08 V, 125 C, 50 mismatch samples | met |
| write_time: worst sample | at most 1.5 ns | 0.286 ns | ss, 1.08 V, -40 C, 50 mismatch samples | met |
| function_tt: correct bit reads | 512 of 512 | 512 | tt | met |
| function_corners | 512 of 512 | 512 at each of the five corners | tt, ss_hot, ff_hot, sf_cold, fs_hot | met |
| read_energy: a 16-bit word | at most 3 pJ | 2.45 pJ | tt, 1.2 V, 27 C | met |
| model_access | at most 10 % | none | | the model is not built yet (pending) |
| logic_bench, logic_reset, flow (5 rows), rule_latchup, rule_wide_space | | none | | not built yet (pending) |
| cold_speedup (stretch) | at least 15 % | 1.83 % | tt, -40 C | unmet (pending, attempt 1 of 3) |
| leakage (stretch) | at most 2 nA a bit | 7.81 nA | ff, 1.32 V, 125 C | unmet (pending, three attempts) |
| own: write_kept, value held after the write closes | at least 600 mV | 1080 mV in every sample | ss, 1.08 V, -40 C, 50 samples | met |
| own: order_enfar_pren, order_enfar_latch, order_laten_gbl | at least 0 ns | 0.232, 0.100, 0.598 ns (least, at ff_hot) | every corner | met |
| own: hold_time, latest input-latch close | at most 0.5 ns | 0.330 ns | ss_hot, the latest of five corners | met |
| own: setup_time, address decode less CLK to the enables | at most 0.6 ns | 0.389 ns | ss_hot, the latest of five corners | met |

The planted fault of this cut (leg D's enable tied to VDD) fails ugdn_hot in
the same run; the verdict is SIGNOFF OPEN: everything that fails stands in
`signoff/pending`.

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

| parameter | stated | measured, worst of the five corners | run |
|---|---|---|---|
| clock | 50 MHz, high phase 10 ns | the march passes at every corner | march, CI |
| set-up of ADDR before CLK's rise | 0.6 ns | 0.389 ns (ss_hot): address decode less the CLK pin's delay to the enables | decoder bench, CI (row setup_time) |
| set-up of ME, WE, DIN | 0.6 ns | not measured apart; their latches feed one gate (ME, WE) or the write drivers, whose bitlines have the whole low phase | |
| hold of every input after CLK's rise | 0.5 ns | 0.330 ns (ss_hot): latest close of the input latches | march, CI (row hold_time) |
| read access, CLK pin to DOUT | 4.0 ns (specification) | 1.375 ns (ss_hot, code 3) | access, CI |
| DOUT valid | from the access time after the read's edge to the next read's edge | | |
| band code in force | | at the third falling edge after reset; about three cycles after a change | decoder bench, access_codes |

The march moves every input 0.5 ns after the clock at the sources; through
the bench's kit buffers the inputs reach the pins 0.433 to 0.463 ns after
the CLK pin, a little inside the stated hold time.

## Review

The plan's design review (DR-1 to DR-13) and the second review's cases
(issue 4, doc/design_review.rst), with the test or run that answers each:

| finding | what answers it | where it stands |
|---|---|---|
| DR-1 falling edge: latches reopen under an open wordline | handshake on EN_FAR (now from a loaded replica row); the march changes every input at the stated hold time with opposite data in adjacent rows, at every corner, and prints EN_FAR's fall to PRE_N's fall and to the latches' opening; own rows `order_enfar_pren`, `order_enfar_latch` | met at all five corners: least margins 0.232 ns and 0.100 ns (ff_hot) |
| DR-2 output latch closes on the precharge edge | PRE_N falls only when LAT_EN and EN_FAR are low; the march prints LAT_EN's fall to a discharged GBL's rise; own row `order_laten_gbl` | met: least 0.598 ns (ff_hot); 512 of 512 bits at every corner |
| DR-3 polarity gave DOUT = not Q | read stack gated by Q, non-inverting latch; the march scores DOUT against the word written at each read cycle's end; tests/test_readout.py fails an inverted word | met: 512 of 512 at every corner |
| DR-4 band code synchronised bit by bit | agreement register, the hotter code holds meanwhile; tests/ctrl self-check (`make ctrl-test`): 768 skewed cases in both orders and at several CLK phases, on the RTL and the synthesised netlist | passes in the self-check; the logic bench row around the model is not built yet (pending) |
| DR-5 planted keeper fault changed nothing at code 3 | `[[fault]]` tests/faults/legd_enable_vdd.patch (leg D's enable tied to VDD) fails `ugdn_hot` | caught in CI (UGDN 91 mV with the fault, 151 mV without, ugdn bench at ff_hot); the model's UGDN(3) waits for the model |
| DR-6 hold time assumed zero | hold measured at every corner; stated 0.5 ns; the march moves inputs exactly then; own row `hold_time` | met: latest close 0.330 ns (ss_hot) |
| DR-7 reset latency: short benches read the wrong code | access, access_codes and the march print the code in force at the measured edge and fail unless it is the one asked for; reads follow a read of the inverse word | met: code 3 at ss_hot, codes 3 and 0 in access_codes, the corner's code in every march |
| DR-8 cold speed-up out of reach | `make keeper-sweep` (UGDN against keeper length at 5 to 125 C), access_codes prints keeper and read currents | stretch row unmet: 1.83 % with the keeper at 1.1 % of the read current; attempt 1 recorded, listed in signoff/pending |
| DR-9 64-row bank does not fit | GBL and pull-down sized for 60 fF, hand-sized en_driver; `make bank60` | bank60 at ss_hot: RWL to DOUT 1.03 ns, every stage inside its budget (docs/keeper-sweep.md) |
| DR-10 trip-point sign | high-trip local inverter chosen with the legs | docs/keeper-sweep.md |
| DR-11 trivial UGDN crossing | rising crossing only, known-answer tests in tests/test_ugdn.py | passes |
| DR-12 UGDN at low supply | ugdn bench once at ff and fs, 125 C, 1.08 V (outside CI) | 145.6 mV (ff) and 184.1 mV (fs), code 3, schematic column |
| DR-13 energy counted 32 LBLs | read energy is measured from the macro's supply over whole read cycles | 2.45 pJ at tt |
| issue 4, case 1: both write bitlines low under an open WWL | WEN latched, EN_FAR from the replica row; write bench in the macro's closing order; own row `write_kept` | fixed; 1080 mV in all 50 samples |
| issue 4, case 2: no DRC/LVS gate, access not on the extracted column | rule written into the pending item `column-layout` | not built yet (listed) |
| issue 4, case 3: raised U* oversizes keepers | U* fixed at 150 mV, weakest legs | fixed; cold_speedup carried as unmet |
| issue 4, case 4: hold stated at the fast corner | hold measured at every corner, largest plus margin stated, march at that time | fixed |

## Open items

`signoff/pending` lists every row not met and every part not built yet; CI
prints it. In short: the timed model and its agreement row, the logic bench,
the reset test, the controller's flow, the column's layout with its own
configuration (DRC, LVS, extraction) and rule script, three of the four
planted faults, and the two stretch rows, which are unmet (cold speed-up
1.83 %, leakage 7.81 nA a bit).

## Files

- `cells/` leaf cells (xschem), `spice/` the levels above, `rtl/` and `syn/`
  the controller and its synthesis, `benches/` the ngspice decks, `meas/` the
  measurement code that turns waveforms into figures, `tests/` its tests,
  the controller's self-check and the planted faults, `signoff/` the
  configuration, the locked limits file (a copy, unchanged) and the pending
  list, `docs/design-notes.md` every design failure with its cause and fix,
  `docs/keeper-sweep.md` the keeper sizing, `doc/design_review.rst` the
  second review's cases, `docs/datasheet.md` the datasheet.
