# Keeper sweep and sizing

The local-bitline keeper of lbl_periph is sized by the iso-UGDN method
(Meterelliyoz et al., ISLPED 2008, Section 4.5) as far as the periphery
allows: one target U* = 150 mV (30 mV over the 120 mV limit), met at fast,
1.32 V, at the band's top temperature plus 5 C (code 0 at 5 C, 1 at 50 C, 2
at 90 C, 3 at 125 C). Every figure here is from the schematic netlists with
the kit's models through `signoff sim`, except where a table names the
extracted column.

## Leg structure

Each leg runs VDD -> ML (the limiter: a PMOS whose gate is the bias line VBP)
-> ME (the enable, 0.15/0.13 um; gate VSS for A, KEN_N1..3 for B, C, D) -> MK
(the keeper proper, 0.15/2 um, gated by LBLN) -> LBL. VBP comes from kbias,
one reference branch for the macro: a 0.15/40 um NMOS with its gate on VDD
into a 2.4/1.5 um PMOS diode, VBP decoupled to VDD by a 40/40 um PMOS. Every
limiter mirrors the diode, so the keepers follow the NMOS reference over
process, as the read stacks that they fight do.

The length sits on the supply side and MK is 2 um long for the reason found
with the first keeper (design notes, K1): a long channel on LBL and LBLN put
its charge on both (LBLN 50 % 2.15 ns after RWL at ss, 1.08 V, 125 C, against
0.38 ns with the length on the supply side).

The limiters were 0.15/61 um (A to C) and 0.15/8 um (D), 23 and 3 series
segments, gate on VSS; the periphery was 76.6 um tall. On the shared gate
each is one device inside the envelope that the 20 um periphery gives (W
0.15 to 0.5 um, L at most 2.5 um) with W x L of at least 0.3 um2, so that a
leg's current varies by at most about 8 % (1 sigma) with the kit's mismatch
(DR-22): A and B 0.15/2.5 um, C 0.25/1.4 um, D 0.5/0.6 um.

The local inverter is skewed high (MPI 2/0.13 um over MNI 0.15/1 um; trip
about 0.85 to 0.95 V at ff, 1.32 V in a scratch DC sweep). DR-10's trade: a
higher trip point lowers the UGDN that a given leg gives and speeds the read.

## The sweep

`make keeper-sweep` (mk/keeper.mk): benches/keeper_sweep.sp, one local bitline
as in the ugdn bench with lbl_periph as drawn and kbias, whose reference NMOS
is given a factor kref on its current (its length divided by kref,
build/keeper/kbias_swept.spice), so that every leg of a code moves with it on
the shared gate (DR-25: on a shared gate the legs' currents do not follow W/L,
and a sweep of one leg does not size a code). VBP is loaded as in the macro
(build/bench/vbp_load.spice); a second lbl_periph on the same VBP with LBL
held at VDD/2 and LBLN at 0 meters the code's keeper current. Each code runs
at its band's top plus 5 C, ff, 1.32 V, at three factors that bracket 150 mV:
12 runs, about 20 minutes with two at a time. The table is of the run on the
tree of commit 2358a0b.
`make keeper-sweep-low` runs the drawn codes at ff, 1.08 V.

<!-- keeper-sweep table: begin (written by make keeper-sweep) -->
UGDN (mV) of one local bitline against the strength of each whole keeper code (legs and the bias branch kbias together, a factor kref on kbias's reference current), corner ff_hot at 1.32 V. Keeper current: the code's, LBL at VDD/2 and LBLN at 0.

| code | temperature | kref | keeper current (nA) | UGDN (mV) |
|---:|---:|---:|---:|---:|
| 0 | 5 C | 0.1 | 7.0 | 140.2 |
| 0 | 5 C | 0.2 | 15.7 | 166.9 |
| 0 | 5 C | 1 | 64.3 | 214.4 |
| 1 | 50 C | 0.4 | 45.9 | 145.5 |
| 1 | 50 C | 0.5 | 56.0 | 153.3 |
| 1 | 50 C | 1 | 102.1 | 177.2 |
| 2 | 90 C | 0.8 | 156.5 | 144.7 |
| 2 | 90 C | 1 | 191.2 | 153.7 |
| 2 | 90 C | 1.2 | 225.0 | 161.0 |
| 3 | 125 C | 0.9 | 435.7 | 148.0 |
| 3 | 125 C | 1 | 482.0 | 152.9 |
| 3 | 125 C | 1.1 | 527.9 | 157.3 |

Weakest keeper current of each code that holds U* = 150 mV at its band's top plus 5 C (log-current interpolation), against the code as drawn (kref = 1):

- code 0 at 5 C: 9.4 nA holds 150 mV; 64.3 nA drawn, UGDN 214.4 mV
- code 1 at 50 C: 51.4 nA holds 150 mV; 102.1 nA drawn, UGDN 177.2 mV
- code 2 at 90 C: 176.0 nA holds 150 mV; 191.2 nA drawn, UGDN 153.7 mV
- code 3 at 125 C: 454.3 nA holds 150 mV; 482.0 nA drawn, UGDN 152.9 mV
<!-- keeper-sweep table: end -->

![UGDN against each code's keeper current](keeper-sweep.png)

## Sizing

- Codes 3 and 2 are sized to U*. C is the least gate area that puts code 2
  (A + B + C) at 150 mV at 90 C; the reference's length (MNR 0.15/40 um)
  then puts code 3 at 150 mV at 125 C. The reference draws 0.587 uA at ff,
  1.32 V, 125 C (at most 1 uA, DR-23).
- Codes 1 and 0 are not: A and B are the envelope's weakest and D its
  strongest, a current ratio of about 9 on the shared gate, where iso-UGDN
  needs code currents of about 1 : 5 : 19 : 66 (DR-26). Code 0 draws 64.3 nA
  where 9.4 nA would hold 150 mV at 5 C; code 1 102.1 nA where 51.4 nA would
  (the table above). The trade, code by code, is in the datasheet (Keeper
  band code and UGDN); design notes, K10.

At ff, 1.08 V, the drawn codes hold 143.9, 146.8, 171.9 and 210.5 mV (codes
3, 2, 1, 0 at 125, 90, 50, 5 C; schematic, runs made here before the make
target).

## UGDN rows

The rows on the extracted column with the schematic bias branch are the CI
run's: README, Results; `make ugdn-temp` gives every code from -40 to 130 C
(datasheet).

The planted fault (tests/faults/legd_enable_vdd.patch, leg D's enable gate
tied to VDD in the schematic and the drawing): 101.51 mV at ff, 1.32 V,
125 C on the schematic column (a scratch copy of the tree); signoff's fault
run on the extracted column is in the CI run.

## Keeper share of the read current

`make keeper-share` (benches/keeper_sweep_share.sp, DC): each code's keeper
current with LBL held at VDD/2 and LBLN at 0, against one read stack's
current (cell holding 1, RWL high) at LBL = VDD/2, with kbias and the macro's
32 peripheries on VBP. Code 3 at ff, 1.32 V, 125 C: 0.48 uA against 119.85 uA
(0.40 %); at tt, -40 C code 0 draws 0.036 uA and code 3 0.51 uA (runs made
here by `signoff sim` of that bench; the make target was not run). The cold
speed-up that the keeper can buy stays far under the stretch row's 15 %
(design notes, K4).

## Bank of eight local bitlines on one GBL (DR-9)

`make bank60` (benches/bank60.sp): one read path of the later 64-row bank,
eight lbl_periph on one GBL (one with its eight bitcells, seven idle), 60 fF
of GBL wire on top of the pull-downs and gbl_out, DOUT into 20 fF and a kit
flip-flop's D input; ss_hot (ss, 1.08 V, 125 C, code 3); a read of a stored 1
after a read of a 0 (DOUT 0.9 uV before, 1.08 V after).

| from RWL0 50 % to | delay (ps) | stage | stage delay (ps) |
|---|---:|---|---:|
| LBL 50 % (falling) | 206.5 | read stack on LBL | 206.5 |
| LBLN 50 % | 391.3 | LBL 50 % to LBLN 50 % | 184.8 |
| GBL 50 % (falling) | 582.7 | LBLN 50 % to GBL 50 % | 191.4 |
| DOUT 50 % | 967.5 | GBL 50 % to DOUT 50 % | 384.8 |

Against the architecture's budgets (LBL stage 0.8 ns, GBL and its inverter
0.5 ns, latch and DOUT driver 0.6 ns) every stage is inside.

After the GBL pull-down got its PRE_N footer (2 um over a 2 um MNPD; design
notes, E1), the same `make bank60` at ss_hot gave: LBL 207.0 ps, LBLN
393.3 ps, GBL 630.1 ps, DOUT 1033.7 ps from RWL 50 % (stages 207.0, 186.3,
236.8, 403.6 ps): the GBL stage is 45 ps slower through the footer and still
inside its budget.
