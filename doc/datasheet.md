# Swakeep datasheet

16 words x 16 bits, 8T bitcells with a decoupled read port, IHP SG13G2
sg13_lv devices, one supply of 1.08 to 1.32 V, -40 to 125 C, 50 MHz, one
operation a cycle. Local-bitline keeper in four legs, enabled by a 2-bit band
code from the chip's temperature sensor.

Unless another run is named, every figure comes from `signoff run` in CI
(`.ci/run` on a clean clone of commit bd243f9, 2026-12-24). The whole-macro
benches (march, access, access_codes, read_energy_ones) and the ugdn bench
simulate the drawn column from its extracted netlist (Magic, capacitance);
the bitcell benches (hold_snm, write, leakage) and the decoder bench use the
xschem leaf cells; the decoder, controller and drivers are schematic with
estimated wires. None comes from the model, which is not built yet.

## Operation

The rising edge of CLK starts the operation; CLK's high phase is the access.
Inputs pass latches that close at the rising edge; they reopen in the low
phase only after the falling-edge handshake: the output latch closes
(LAT_EN), the enables fall, and a replica row, driven and loaded as a real
row, returns EN_FAR low once its wordlines have closed; only then do the
precharge (PRE_N) start and the input latches open. The write data latches
open only ahead of a write. A read's data appear on DOUT within the access
time and stay until the next read's edge; DOUT may pulse to 0 inside the
access window (a read of 1 after a read of 1 pulses it to 0 and back).

![A read cycle](read-cycle-tt.png)

The read above: the first read of the typical march (row 0, word 0xAAAA),
from the tt march waveform of the CI run of commit 119b45a, on the schematic
column with estimated wires (`make datasheet-plots`; not yet redrawn from
the extracted column). Column 15
reads 1: its GBL discharges and DOUT15 rises; column 0 reads 0. At CLK's
fall LAT_EN closes first, EN_FAR falls when the replica wordlines close, and
only then PRE_N falls and GBL is precharged.

## Keeper band code

| BAND | band | legs on | UGDN at fast, 1.32 V, band top + 5 C (ugdn bench, extracted column) |
|---|---|---|---|
| 0 | -40 to 0 C | A | 228.1 mV at 5 C |
| 1 | 0 to 45 C | A, B | 193.1 mV at 50 C |
| 2 | 45 to 85 C | A, B, C | 151.7 mV at 90 C |
| 3 | 85 to 125 C | A, B, C, D | 151.6 mV at 125 C; worst of 20 mismatch samples 136.1 mV |

Limit: 120 mV in each band. A code colder than the die's temperature is the
chip's error: leg A alone holds only about 24 mV at 125 C (make
keeper-sweep, schematic). Reset selects code 3; a new code is in force at the third
falling edge after reset and about three cycles after a change settles on the pins (the access_codes bench waits six), and KEN_N changes only at CLK's
fall. The keeper sizing and its sweep: doc/keeper-sweep.md.

## Figures over corners

| figure | tt | ss_hot | ff_hot | sf_cold | fs_hot | limit |
|---|---|---|---|---|---|---|
| march, correct bit reads (of 512) | 512 | 512 | 512 | 512 | 512 | 512 |
| read energy, checkerboard word (pJ) | 2.73 | 2.20 | 3.70 | 2.19 | 3.43 | 3 at tt |
| read access, CLK pin to last DOUT bit (ns), code 3 | | 1.519 | | | | 4.0 at ss_hot |
| input latches' close after the CLK pin (ns) | 0.213 | 0.330 | 0.160 | 0.277 | 0.188 | stated 0.5 |
| address set-up (ns), decoder bench | 0.254 | 0.399 | 0.175 | 0.266 | 0.248 | stated 0.6 |
| UGDN of one column alone, band code of the corner (mV), signoff/column.toml | 291.2 | 298.4 | 151.6 | | | 120 |

The read energy limit binds at tt only. The march's figure is larger at
ff_hot and fs_hot; which blocks add it was not split out. Corners: tt 1.2 V
27 C; ss_hot 1.08 V 125 C; ff_hot 1.32 V 125 C; sf_cold 1.08 V -40 C;
fs_hot 1.32 V 125 C.

## Read energy

| word read | energy | condition | run |
|---|---|---|---|
| checkerboard (8 of 16 bits discharge their bitlines), mean over the march's reads | 2.73 pJ | tt, 1.2 V, 27 C | march, CI, extracted column |
| 16 ones after 16 ones (every LBL and GBL discharges, every DOUT pulses) | 3.78 pJ: over the 3 pJ limit, listed | tt, 1.2 V, 27 C | read_energy_ones, CI, extracted column |

On the schematic column with estimated wires the two were 2.45 pJ (CI run
of commit 119b45a) and 3.41 pJ (`signoff sim`, design notes E2).

## Bitcell

| figure | value | condition | run |
|---|---|---|---|
| hold SNM, mean minus 3 sigma | 368.8 mV | tt, 1.08 V, 125 C, 50 mismatch samples | hold_snm, CI, schematic bitcell |
| write time, worst | 0.285 ns | ss, 1.08 V, -40 C, 50 mismatch samples, both directions | write, CI, schematic bitcell |
| value kept after the write closes | 1080 mV in every sample | same run | write, CI, schematic bitcell |
| leakage a bit, worst stored value | 7.81 nA (stretch limit 2 nA: unmet) | ff, 1.32 V, 125 C | leakage, CI, schematic bitcells |
| cold speed-up, code 0 against code 3 | 1.24 % (stretch limit 15 %: unmet, out of reach) | tt, -40 C: t_hot 0.925 ns, t_cold 0.913 ns | access_codes, CI, extracted column |
| keeper current at LBL = VDD/2, code 0 and code 3, against one read stack | 0.112 and 1.035 uA against 92.8 uA | tt, -40 C | access_codes, CI, schematic fixtures |

## The column

![The column's layout, turned on its side, foot at the left](column-layout.png)

| figure | value | run |
|---|---|---|
| size | 4.0 x 209.36 um (837.4 um2; bounding box with well overhang 868.97 um2) | layout/column.tcl; signoff's column.area_um2 |
| share | two lbl_periph 73.2 %, 16 bitcells 22.2 %, gbl_out 4.7 % | cell heights 76.6, 2.90, 9.76 um |
| DRC (kit deck), LVS | 0 errors; match, 314 devices | signoff/column.toml, CI |
| wiring of the extracted column | GBL 14.3 fF, LBL 6.8 fF each, WBL 11.7 fF, PRE_N 7.1 fF | `signoff extract signoff/column.toml column` on commit bd243f9's layout |
| LU.b: farthest N+ outside a well from a substrate tie | 3.53 um (at most 20) | own rule script (meas/rules.py), CI |
| wide-line spacing margin | 1.0 um, the script's cap: no wide line has a neighbour within its rule's space plus 1 um | own rule script, CI |

## Crossings

Each block's shortest bench, once, at the crossings of the specification's
ranges (`make crossings`, mk/crossings.mk; outside CI), on commit f8aaf8f
with the folded limiters: leaf cells from xschem, the column as a schematic
with its estimated wires (the drawn column came after). The full table, with
every figure that the benches print, is doc/crossings.md.

| figure (limit) | X1 ss 1.08 V -40 C | X2 ff 1.08 V 125 C | X3 ff 1.32 V -40 C | X4 ss 1.32 V 125 C | X5 ss, bcs R C, 1.08 V 125 C | X6 ff, wcs R C, 1.32 V 125 C |
|---|---|---|---|---|---|---|
| band code | 0 | 3 | 0 | 3 | 3 | 3 |
| read access, CLK pin to DOUT, ns (at most 4.0) | 1.351 | 0.852 | 0.549 | 0.874 | 1.311 | 0.618 |
| address set-up, ns (stated 0.6) | 0.374 | 0.234 | 0.163 | 0.265 | 0.370 | 0.179 |
| address and control latches' close after CLK (decoder bench), ns (stated hold 0.5) | 0.109 | 0.070 | 0.046 | 0.073 | 0.108 | 0.051 |
| UGDN with the band's code, mV (at least 120) | 419.0 | 146.1 | 284.2 | 310.0 | 298.4 | 151.6 |
| write time, ns (at most 1.5) | 0.258 | 0.222 | 0.131 | 0.220 | 0.314 | 0.169 |
| value kept after the write, mV (at least 600) | 1080 | 1080 | 1320 | 1320 | 1080 | 1320 |
| hold SNM, two mismatch samples, mV (at least 120) | 488.8, 489.0 | 361.3, 363.9 | 488.4, 488.8 | 493.2, 496.9 | 430.4, 432.9 | 413.8, 417.8 |
| leakage a bit, nA (stretch: at most 2) | 0.0016 | 6.92 (miss) | 0.074 | 0.177 | 0.149 | 7.81 (miss) |

Runs: `signoff sim build/crossings/crossings.toml BENCH --corner Xn` for
access, decoder, ugdn, write (without mismatch), hold_snm (two mismatch
samples: `signoff sim` runs no single sample) and leakage. Every block
works at every crossing and meets its limits; the only misses are the
leakage stretch row's at the fast, hot crossings, which the row already
lists (signoff/pending). UGDN is lowest at ff, 1.08 V, 125 C (146.1 mV), 5.5
mV under the row's own corner, and access is slowest at ss, 1.08 V, -40 C
with code 0 (1.351 ns).

## Not yet characterised

The timed model, the controller's routed timing, the output hold at ff (the
least delay from CLK's rise to a DOUT change), and the 64-row bank (only the
bank60 read path, `make bank60`, on the schematic).
