# Swakeep datasheet

Swakeep is a 16-word by 16-bit SRAM hard macro on IHP SG13G2: 8T bitcells
with a decoupled read port, sg13_lv devices, one supply of 1.08 to 1.32 V,
-40 to 125 C, 50 MHz, one operation a cycle. Its local-bitline keeper has four
legs, enabled by a 2-bit band code from the chip's temperature sensor: each
code enables the weakest keeper that holds the read's noise margin (UGDN) in
its band.

## Where the figures come from

Every figure names its run and its source:

- **CI**: `signoff run signoff/swakeep.toml` (and `signoff/column.toml`) in
  `.ci/run` on a clean clone of commit @CI@, 2026-12-24.
- **extracted column**: the bench simulated the drawn column (layout/*.tcl)
  from Magic's extraction with capacitance, in all 16 places of the macro;
  decoder, controller, write drivers and line drivers are schematic with
  estimated wires.
- **schematic**: the xschem leaf cells (and the SPICE levels above them) with
  estimated wires.
- **model**: rtl/swakeep_model.sv, the timed SystemVerilog model, in Icarus,
  with its terms from block runs at the same corner (the model bench).

Corners: tt (typical, 1.2 V, 27 C, code 1), ss_hot (slow, 1.08 V, 125 C,
code 3), ff_hot (fast, 1.32 V, 125 C, code 3), sf_cold (slow NMOS, fast
PMOS, 1.08 V, -40 C, code 0), fs_hot (fast NMOS, slow PMOS, 1.32 V, 125 C,
code 3); each with the band code of its temperature.

## Operation

CLK's rising edge starts the operation; its high phase is the access. ME,
WE, ADDR and DIN pass latches that close at the rising edge, so the row is
decoded before the edge and only the enables move after it. In a read the
selected row's read wordline (RWL) opens the read stacks of its 16 cells:
a stored 1 discharges its local bitline (LBL), the local inverter pulls the
global bitline (GBL) low, and the output latch, transparent while LAT_EN is
high, passes the bit to DOUT (DOUT = Q). In a write the row's write wordline
(WWL) opens and the write drivers drive both write bitlines.

At CLK's fall the order is a handshake: LAT_EN closes the output latch
first; the wordline enables fall; a replica row, driven and loaded as a real
row, returns EN_FAR low once its wordlines have closed; only then does
precharge (PRE_N low) start and do the input latches open. New address or
data never meet an open wordline, and precharge never fights a read stack or
an open output latch. The write data latches open only ahead of a write.

A read's word is valid on DOUT from the access time after the edge until the
next read's edge. Between the edge and the access time DOUT is not valid: a
bit that reads 1 after a 1 pulses to 0 and back, because the output latch
opens while the GBL is still precharged.

```
              set-up  hold
              |<--->|<->|
 ME WE ADDR  =X=====valid===X=====================================X=====valid==
 DIN          |     |                                             |
 CLK         _______/-------------- 10 ns -------------\__________________/-----
                    |                                  |
 DOUT        ===== previous word =====|xxxxxxxxx|===== word read =====|xxxxxxxx
                    |<-- output hold ->|        |
                    |<-------- read access ---->|
 RWL         _________/---------------------------\________________________
 LAT_EN      _________/---------------------------\________________________
 EN_FAR      ______________/-------------------------\_____________________
 PRE_N       --------/--------------------------------------\______/-------
```

![A read cycle](read-cycle-tt.png)

The read above is the first read of the typical march (row 0, word 0xAAAA),
from CI's tt march on the extracted column (`make datasheet-plots`). Column
15 reads 1: its GBL discharges and DOUT15 rises; column 0 reads 0. At CLK's
fall LAT_EN closes first, EN_FAR falls when the replica wordlines close, and
only then PRE_N falls and the GBL is precharged.

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | 50 MHz; one operation a cycle, started by the rising edge; CLK high is the access phase |
| RST_N | in | asynchronous reset of the controller, released synchronously at the second rising edge after RST_N rises; no wordline opens in reset; reset selects keeper code 3 and clears the address and data latches |
| ME | in | macro enable: with ME low the cycle neither reads nor writes, and DOUT holds |
| WE | in | write (1) or read (0) |
| ADDR[3:0] | in | row address |
| DIN[15:0] | in | write data |
| DOUT[15:0] | out | read data, DOUT = the stored bit; held until the next read's edge |
| BAND[1:0] | in | keeper band code (0: -40 to 0 C, 1: 0 to 45 C, 2: 45 to 85 C, 3: 85 to 125 C), asynchronous; in force about three cycles after it settles |
| VDD, VSS | | one supply, 1.08 to 1.32 V |

The first operation after reset is taken at the third rising edge after
RST_N rises. A new band code is taken only when two successive synchronised
samples agree, and while they disagree the hotter of the old and the new code
holds; KEN_N, the code in force, changes only at CLK's fall, never inside a
read.

## Timing

| parameter | stated | tt | ss_hot | ff_hot | sf_cold | fs_hot | run, source |
|---|---|---|---|---|---|---|---|
@TIMING@

Read access is the CLK pin's 50 % rise to the last DOUT bit's 50 % crossing,
for the slowest word (row 15) read after its inverse. The transistor figure
is the access bench's (whole macro, the corner's code); the figures for each
code are the model's at that corner: t_access(code) = t_ctrl + t_dec +
t_lbl(code) + t_out, each term from its block run there (model bench). The
model's own read for the corner's code is compared with the transistors in
row model_access (at most 10 % apart at tt and ss_hot).

![Read access against corner and code](access-corners.png)

Set-up is measured on the address: the decode of a new row (pin to the
predecoders' outputs, new row up and old down) less the CLK pin's delay to
the wordline enables (decoder bench, schematic). Hold is the latest close of
the input latches after the CLK pin over the march. Output hold is the least
delay from CLK's rise to any DOUT change over the march's reads; it is
smallest at ff_hot.

## Keeper band code and UGDN

| BAND | band | legs on |
|---|---|---|
| 0 | -40 to 0 C | A |
| 1 | 0 to 45 C | A, B |
| 2 | 45 to 85 C | A, B, C |
| 3 | 85 to 125 C | A, B, C, D |

UGDN of every code at every band's top plus 5 C, fast, 1.32 V, extracted
column (`make ugdn-temp`, the ugdn bench at ff_hot with each code and
temperature, on the column of commit @SWEEP@; limit 120 mV). The diagonal is
each code in its own band; the entry right of it is a sensor one band too
cold:

| code | 5 C | 50 C | 90 C | 130 C |
|---|---|---|---|---|
@UGDNTABLE@

![UGDN against temperature for each code](ugdn-temp.png)

Rows judged in CI (extracted column): @UGDNROWS@

A code colder than the die's temperature is the chip's error. A sensor one
band too cold still holds the limit with code 0 at 50 C and code 1 at 90 C,
but not with code 2 at 130 C (82.7 mV). At 130 C code 0's leg A no longer
holds the LBL at all (no UGDN: the only crossing is the trivial one near
0 V), and at -40 C with code 3 the run stopped (ngspice: timestep too small
at node wbl; design notes, S4). The keeper sizing and its sweep:
doc/keeper-sweep.md.

## Energy and leakage

| figure | value | condition | run, source |
|---|---|---|---|
@ENERGY@

Read energy is the charge from the macro's VDD over a whole read cycle times
VDD: for the checkerboard, the mean over the march's reads (8 of 16 bits
discharge their bitlines); for all ones, a word of 16 ones read after a word
of 16 ones, which discharges every LBL and GBL and pulses every DOUT.

## Bitcell

| figure | value | condition | run, source |
|---|---|---|---|
@BITCELL@

## Crossings

Each block's shortest bench, once, at the crossings of the specification's
ranges (`make crossings`, mk/crossings.mk; outside CI), on commit f8aaf8f
with the folded limiters: leaf cells from xschem, the column as a schematic
with its estimated wires (the drawn column came after). The full table, with
every figure that the benches print, is doc/crossings.md.

@CROSSINGS@

## The column

![The column's layout, turned on its side, foot at the left](column-layout.png)

| figure | value | run |
|---|---|---|
@COLUMN@

## Not characterised

The 64-row bank (only its read path, `make bank60`, on the schematic); the
macro's set-up of ME, WE and DIN apart from the address's.
