# Keeper sweep and sizing

The local-bitline keeper of lbl_periph is sized by the iso-UGDN method
(Meterelliyoz et al., ISLPED 2008, Section 4.5): one target U* = 150 mV
(30 mV over the 120 mV limit) for every band code, met at fast, 1.32 V, at the
band's top temperature plus 5 C (code 0 at 5 C, 1 at 50 C, 2 at 90 C, 3 at
125 C), each code's keeper the weakest that meets it. Every figure here is
from the schematic netlists (cells/lbl_periph.sch, cells/gbl_out.sch,
cells/bitcell8t.sch, the column with its estimated wires) with the kit's
models through `signoff sim`, except the UGDN rows' table, which names its
source.

## Leg structure

Each leg runs VDD -> ML (a long PMOS, gate VSS: the leg's current limiter) ->
ME (the enable, 0.15/0.13 um; gate VSS for A, KEN_N1..3 for B, C, D) -> MK
(the keeper proper, 0.15/2 um, gated by LBLN) -> LBL.

The first plan put the length in the LBLN-gated keeper itself. A scratch
transient (kit models in a plain ngspice deck outside signoff: eight read
stacks, 5 fF on LBL, legs of 0.15/63 um, ss, 1.08 V, 125 C, code 3) put that
channel's charge on LBL and LBLN: LBL 50 % came 0.58 ns and LBLN 50 % 2.15 ns
after RWL 50 %. With the same length in a supply-side device and a 2 um
keeper, the same deck gave 0.20 ns and 0.38 ns. A minimum-length keeper under
a 100 um supply-side device gave 0.86 ns and 0.93 ns: the long device's
drain-side channel charge then reaches LBL through the strong keeper, which is
why MK is 2 um long. The enables stay minimum, so KEN_N1..3 carry one
0.15/0.13 um gate a leg.

The local inverter is skewed high (MPI 2/0.13 um over MNI 0.15/1 um; trip
about 0.85 to 0.95 V at ff, 1.32 V in a scratch DC sweep). DR-10's trade: a
higher trip point lowers the UGDN that a given leg gives (so the legs are
shorter for U*) and speeds the read; UGDN itself measures what it costs.

## The sweep

`make keeper-sweep` (mk/keeper.mk): benches/keeper_sweep.sp, one local bitline
as in the ugdn bench, with lbl_periph's own netlist in which leg A's limiter,
the chain of 23 segments MLA[0:22], is given each W and each total L
(build/keeper/lbl_periph_swept.spice), code 0 (leg A alone), corner ff_hot
(ff, 1.32 V) at 5, 50, 90 and 125 C, the ugdn bench's stimulus and ramp rate
(0.6 V in 480 us, steps of at most 1/38400 of it), UGDN by meas/ugdn.py: 44
runs, about 45 minutes with two ngspice runs at a time. With the chain, runs
stopped at the flip on a time step too small at 1/9600 and 1/19200 (design
notes, K5). The table below is of the folded chain (run of 2026-12-24 on the
tree of commit bd243f9); the shortest chain swept is 3 um, 0.13 um a
segment.

<!-- keeper-sweep table: begin (written by make keeper-sweep) -->
UGDN (mV) of leg A alone (code 0) against its limiter MLA's W/L, corner ff_hot at 1.32 V; MEA 0.15/0.13 um and MKA 0.15/2 um in series as in lbl_periph.

| MLA W (um) | MLA L (um) | 5 C | 50 C | 90 C | 125 C |
|---:|---:|---:|---:|---:|---:|
| 1.2 | 8 | 326.7 | 278.2 | 230.7 | 185.0 |
| 0.6 | 8 | 316.3 | 267.2 | 219.1 | 172.2 |
| 0.15 | 3 | 318.9 | 269.6 | 221.4 | 174.6 |
| 0.3 | 8 | 303.4 | 253.2 | 203.7 | 154.9 |
| 0.15 | 8 | 290.1 | 237.5 | 185.1 | 132.9 |
| 0.15 | 16 | 270.4 | 214.5 | 158.4 | 101.8 |
| 0.15 | 32 | 249.1 | 189.5 | 129.3 | 67.0 |
| 0.15 | 61 | 228.0 | 164.7 | 100.2 | 24.2 |
| 0.15 | 125 | 203.6 | 135.6 | 64.5 | none (see below) |
| 0.15 | 250 | 179.5 | 104.9 | none (see below) | none (see below) |
| 0.15 | 500 | 152.3 | 54.1 | none (see below) | none (see below) |

Points marked none have no UGDN: LBLN stood above Vn from Vn near 0 until it flipped, so the keeper held no margin worth the name (under 10 mV). The measurement said:

- the only rising crossing is at Vn = 0.005 mV, the trivial meeting near 0
- the only rising crossing is at Vn = 0.017 mV, the trivial meeting near 0
- the only rising crossing is at Vn = 2.982 mV, the trivial meeting near 0

Longest MLA L at W = 0.15 um that meets U* = 150 mV (log-L interpolation):

- 5 C: the weakest leg in the sweep still meets 150.0 mV
- 50 C: L = 87.6 um
- 90 C: L = 19.5 um
- 125 C: L = 5.3 um
<!-- keeper-sweep table: end -->

![UGDN against leg A's limiter length](keeper-sweep.png)

## Sizing

Weakest single leg meeting U* (from the table): code 0 needs a leg longer
than the 500 um swept at 5 C (500 um still gives 152.3 mV), code 1 a leg of
about 88 um at 50 C, code 2 about 19.5 um at 90 C, code 3 about 5.3 um at
125 C. Leakage of the seven cells at
Vn = 150 mV grows about 40 times from 5 C to 125 C (a scratch DC run: 1.3 nA
to 48 nA a cell with LBL at 0.7 V), and the cold codes want
keepers that much weaker.

Exact iso-UGDN at every code would take, adding the legs' currents as
conductances, A = 480 um, B about 105 um, C about 25 um: about 610 um of
0.15 um-wide channel a local bitline. Codes 3 and 2 are
sized exactly; codes 1 and 0 are not:

- Code 2 (A + B + C) is the weakest keeper that meets U* at 90 C. A, B and C
  are equal (MLA = MLB = MLC = 0.15/61 um), the least channel for that sum of
  currents (for n equal legs the total length is n^2 over the code's
  conductance). This also makes the planted fault (leg D lost) fall well below
  the limit at 125 C.
- Code 3 adds D (MLD = 0.15/8 um), the weakest that meets U* at 125 C. D
  carries about two thirds of code 3's keeper current.
- Codes 1 and 0 then hold 193 and 228 mV instead of 150 mV: weaker legs A and
  B would need the 480 um and 105 um channels above. Their keeper current is
  0.1 to 0.2 % of the read current (below), so the cold read pays almost
  nothing for it; the cost is that the cold codes' keepers are stronger than
  the method asks.

U* stays at 150 mV: raising it would make the hot keeper a bigger share of the
read current and slow the hot read for no margin that any row asks for.

The limiters add up to 3 x 61 + 8 = 191 um of 0.15 um-wide PMOS channel a
local bitline (about 29 um2 of gate), longer than the 8-cell bitline itself
(about 23 um drawn). They are drawn as series segments of 2.65 um, and the
schematic has the same segments (design notes, K5).

## UGDN rows

On the extracted column, CI run of commit bd243f9 (benches/ugdn.sp, Vn ramp
0 to 0.5 V in 400 us, steps of at most 1/32000 of it):

| row | code | temperature | UGDN (mV) |
|---|---:|---:|---:|
| ugdn_hot | 3 | 125 C | 151.63 |
| ugdn_band2 | 2 | 90 C | 151.69 |
| ugdn_band1 | 1 | 50 C | 193.09 |
| ugdn_band0 | 0 | 5 C | 228.06 |
| ugdn_hot_mismatch, worst of 20 samples | 3 | 125 C | 136.12 |

Before the column was drawn, with single-device limiters on the schematic
column with estimated wires, steps of 1/8000 (at 1/4000 the four rows gave
the same figures):

| row | code | temperature | UGDN (mV) | LBL at the crossing (mV) |
|---|---:|---:|---:|---:|
| ugdn_hot | 3 | 125 C | 151.03 | 1037.4 |
| ugdn_band2 | 2 | 90 C | 150.92 | 999.9 |
| ugdn_band1 | 1 | 50 C | 192.55 | 946.0 |
| ugdn_band0 | 0 | 5 C | 227.75 | 897.6 |

Ramp rate (single-device limiters, schematic): the same runs with `--at tramp=800u` (half the rate) gave 150.96,
150.74, 192.35 and 227.44 mV: 0.07 to 0.31 mV apart. The first ramp, 0.5 V in
40 us, was too fast: halving it moved UGDN by 0.7 to 2.1 mV (152.28 against
151.60 mV at code 3, 231.81 against 229.76 mV at code 0).

Crossings (DR-12), same bench, code 3 at 125 C unless said:

| corner | VDD | UGDN (mV) |
|---|---:|---:|
| ff | 1.08 V | 145.60 |
| fs | 1.08 V | 184.12 |
| fs (fs_hot) | 1.32 V | 195.09 |
| ff, code 2 at 90 C | 1.08 V | 146.75 |
| ff, code 1 at 50 C | 1.08 V | 188.25 |
| ff, code 0 at 5 C | 1.08 V | 223.50 |

Planted fault (tests/faults/legd_enable_vdd.patch, leg D's enable gate tied to
VDD), applied to a scratch copy, `make cells`, then the ugdn bench at ff_hot,
code 3, 125 C: 91.22 mV (the clean design: 151.03 mV), on the schematic
column. The patch now changes the drawing too, and signoff's fault run on
the extracted column gave 92.37 mV (CI run of commit bd243f9).

## Keeper share of the read current

`make keeper-share` (benches/keeper_sweep_share.sp, DC): each code's keeper
current with LBL held at VDD/2 and LBLN at 0 (the keeper fully on, as while a
read pulls LBL through VDD/2 before the inverter flips), against one read
stack's current (cell holding 1, RWL high) at LBL = VDD/2.

| condition | code | keeper (uA) | read stack (uA) | share |
|---|---:|---:|---:|---:|
| ff, 1.32 V, 5 C | 0 | 0.128 | 141.4 | 0.091 % |
| ff, 1.32 V, 50 C | 1 | 0.221 | 134.0 | 0.165 % |
| ff, 1.32 V, 90 C | 2 | 0.296 | 126.5 | 0.234 % |
| ff, 1.32 V, 125 C | 3 | 0.844 | 119.9 | 0.704 % |
| tt, 1.2 V, -40 C | 0 | 0.112 | 92.8 | 0.121 % |
| tt, 1.2 V, -40 C | 3 | 1.038 | 92.8 | 1.118 % |

At -40 C the hot code's keeper takes about 1.1 % of the read current and the
cold code's 0.1 %: the LBL stage can move by about 1 % between them, the whole
access by less. The stretch row cold_speedup (15 %) is out of reach with this
sizing.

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
