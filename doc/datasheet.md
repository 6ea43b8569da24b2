# Swakeep datasheet (first cut)

16 words x 16 bits, 8T bitcells with a decoupled read port, IHP SG13G2
sg13_lv devices, one supply of 1.08 to 1.32 V, -40 to 125 C, 50 MHz, one
operation a cycle. Local-bitline keeper in four legs, enabled by a 2-bit band
code from the chip's temperature sensor.

Every figure below comes from the schematic (leaf cells from xschem, the
levels above with estimated wires; no column is drawn yet), through
`signoff run signoff/swakeep.toml` in CI (`.ci/run` on a clean clone of
commit 119b45a, 2026-12-24) unless another run is named. None comes from an
extracted layout or from the model, which is not built yet.

## Operation

The rising edge of CLK starts the operation; CLK's high phase is the access.
Inputs pass latches that close at the rising edge; they reopen in the low
phase only after the falling-edge handshake: the output latch closes
(LAT_EN), the enables fall, and a replica row, driven and loaded as a real
row, returns EN_FAR low once its wordlines have closed; only then do the
precharge (PRE_N) start and the input latches open. The write data latches
open only ahead of a write. A read's data appear on DOUT within the access
time and stay until the next read's edge; DOUT may pulse to 0 inside the
access window.

![A read cycle](read-cycle-tt.png)

The read above: the first read of the typical march (row 0, word 0xAAAA),
from that CI run's tt march waveform (`make datasheet-plots`). Column 15
reads 1: its GBL discharges and DOUT15 rises; column 0 reads 0. At CLK's
fall LAT_EN closes first, EN_FAR falls when the replica wordlines close, and
only then PRE_N falls and GBL is precharged.

## Keeper band code

| BAND | band | legs on | UGDN at fast, 1.32 V, band top + 5 C (ugdn bench) |
|---|---|---|---|
| 0 | -40 to 0 C | A | 227.8 mV at 5 C |
| 1 | 0 to 45 C | A, B | 192.6 mV at 50 C |
| 2 | 45 to 85 C | A, B, C | 150.9 mV at 90 C |
| 3 | 85 to 125 C | A, B, C, D | 151.0 mV at 125 C |

Limit: 120 mV in each band. A code colder than the die's temperature is the
chip's error: leg A alone holds only about 21 mV at 125 C (make
keeper-sweep). Reset selects code 3; a new code is in force at the third
falling edge after reset and about three cycles after a change settles on the pins (the access_codes bench waits six), and KEN_N changes only at CLK's
fall. The keeper sizing and its sweep: doc/keeper-sweep.md.

## Figures over corners

| figure | tt | ss_hot | ff_hot | sf_cold | fs_hot | limit |
|---|---|---|---|---|---|---|
| march, correct bit reads (of 512) | 512 | 512 | 512 | 512 | 512 | 512 |
| read energy a word (pJ) | 2.45 | 1.98 | 3.35 | 1.96 | 3.10 | 3 at tt |
| read access, CLK pin to last DOUT bit (ns), code 3 | | 1.375 | | | | 4.0 at ss_hot |
| input latches' close after the CLK pin (ns) | 0.213 | 0.330 | 0.161 | 0.277 | 0.188 | stated 0.5 |
| address set-up (ns), decoder bench | 0.248 | 0.389 | 0.171 | 0.260 | 0.242 | stated 0.6 |

The read energy limit binds at tt only. The march's figure is larger at
ff_hot and fs_hot; which blocks add it was not split out. Corners: tt 1.2 V 27 C; ss_hot 1.08 V 125 C; ff_hot 1.32 V 125 C; sf_cold
1.08 V -40 C; fs_hot 1.32 V 125 C.

## Bitcell

| figure | value | condition | run |
|---|---|---|---|
| hold SNM, mean minus 3 sigma | 368.8 mV (mean 397.4, sigma 9.5) | tt, 1.08 V, 125 C, 50 mismatch samples | hold_snm in CI |
| write time, worst | 0.286 ns | ss, 1.08 V, -40 C, 50 mismatch samples, both directions | write in CI |
| value kept after the write closes | 1080 mV in every sample | same run | write in CI |
| leakage a bit, worst stored value | 7.81 nA (stretch limit 2 nA: unmet) | ff, 1.32 V, 125 C | leakage in CI |
| cold speed-up, code 0 against code 3 | 1.83 % (stretch limit 15 %: unmet) | tt, -40 C | access_codes in CI |

## Not yet characterised

The extracted column, the timed model, the controller's routed timing, and
the 64-row bank (only the bank60 read path, `make bank60`).
