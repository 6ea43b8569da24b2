# Swakeep datasheet

Swakeep is a 16-word by 16-bit SRAM hard macro on IHP SG13G2: 8T bitcells
with a decoupled read port, sg13_lv devices, one supply of 1.08 to 1.32 V,
-40 to 125 C, 50 MHz, one operation a cycle. Its local-bitline keeper has four
legs, enabled by a 2-bit band code from the chip's temperature sensor: each
code enables a keeper that holds the noise margin (UGDN) in its band. Codes 3
and 2 are the weakest that hold 150 mV at the band's top plus 5 C, and codes 1
and 0 are stronger than their bands need (datasheet, Keeper band code and
UGDN).

## Where the figures come from

Every figure names its run and its source:

- **CI**: `signoff run signoff/swakeep.toml` (and `signoff/column.toml`) in
  `.ci/run` on a clean clone of the commit named.
- **extracted column**: the bench simulated the drawn column (layout/*.tcl)
  from Magic's extraction with capacitance, in all 16 places of the macro;
  decoder, controller, write drivers, line drivers and the bias branch kbias
  are schematic with estimated wires; the row lines carry the extracted column's row-line
  capacitance, the replica row's lumped at the heaviest row's.
- **schematic**: the xschem leaf cells and the SPICE levels above them with
  estimated wires.
- **model**: rtl/swakeep_model.sv, the timed SystemVerilog model, in Icarus,
  with its terms from block runs at the same corner (the model bench,
  meas/model_bench.py).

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
global bitline (GBL) low, and the output latch passes the bit to DOUT
(DOUT = Q) once LAT_EN opens it. LAT_EN opens late: a replica row (a 17th
row driver with 16 bitcells and the extracted columns' row-line
capacitance, as a real row is loaded) returns EN_FAR when its wordlines are
up, and a kit delay cell after it covers the GBL's evaluation; so DOUT keeps the
previous word until the new one is in. In a write the row's write wordline
(WWL) opens and the write drivers drive both write bitlines.

At CLK's fall the order is a handshake: LAT_EN closes the output latch
first; the wordline enables fall; a replica row, driven and loaded as a real
row, returns EN_FAR low once its wordlines have closed; only then does
precharge (PRE_N low) start and do the input latches open. New address or
data never meet an open wordline, and precharge never fights a read stack or
an open output latch. The write data latches open only ahead of a write.

A read's word is valid on DOUT from the access time after the edge until the
output latch opens in the next read. Between that opening and the access
time DOUT is not valid; where the GBL is already settled when the latch
opens, as at every corner run (dout_pulsed 0 in read_energy_ones at tt, and
the output hold below), a bit that reads the same value as before does not
move.

```
              set-up  hold
              |<--->|<->|
 ME WE ADDR  =X=valid===X=============================================X==valid==
 DIN          |         |                                             |
 CLK         _______/------- 10 ns ---------------------\___________________/---
                    |                                   |
 DOUT        === previous word =======|xxxx|==== word read =====================
                    |<-- output hold ->|    |
                    |<---- read access ---->|
 RWL         _________/-----------------------------------\_____________________
 EN_FAR      _____________/----------------------------------\__________________
 LAT_EN      ____________________/-----------------------\______________________
 PRE_N       _______/------------------------------------------\____________/---
```

![A read cycle](read-cycle-tt.png)

The read above is the first read of the typical march (row 0, word 0xAAAA),
from the tt march of the CI run of commit 2358a0b on the extracted column
(`make datasheet-plots`). Column 15 reads 1: its GBL discharges, LAT_EN
opens after EN_FAR's rise and the delay cell, and DOUT15 rises; column 0
reads 0. At CLK's fall LAT_EN closes first, EN_FAR falls when the replica
wordlines close, and only then PRE_N falls and the GBL is precharged.

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | 50 MHz; one operation a cycle, started by the rising edge; CLK high is the access phase |
| RST_N | in | asynchronous reset of the controller, released synchronously at the second rising edge after RST_N rises; no wordline opens in reset; reset selects keeper code 3 and clears the enable, address and data latches, in the first low phase of CLK after the replica row has closed: an access in whose high phase RST_N falls finishes whole. CLK must run (or stay low) for reset to take effect. Keep RST_N's fall out of the window from 0.6 ns before to 0.5 ns after CLK's rise (the inputs' set-up and hold; not characterised inside it). After VDD rises, hold RST_N low at least 20 us: the keepers' bias settles within 5 % in 12.0 us at ss_hot and 7.0 to 8.3 us at the other corners (power_up, own row bias_settle, CI run of commit 2358a0b, schematic) |
| ME | in | macro enable: with ME low the cycle neither reads nor writes, and DOUT holds |
| WE | in | write (1) or read (0) |
| ADDR[3:0] | in | row address |
| DIN[15:0] | in | write data |
| DOUT[15:0] | out | read data, DOUT = the stored bit; held until the next read's edge. Timing and energy figures are for 20 fF of wire and one sg13g2_dfrbpq_1 D input on each DOUT pin. The read energy includes that load's charge. |
| BAND[1:0] | in | keeper band code (0: -40 to 0 C, 1: 0 to 45 C, 2: 45 to 85 C, 3: 85 to 125 C), asynchronous, its two bits skewed by at most 10 CLK cycles; a stronger (hotter) code is in force for reads from the third rising edge after it settles, a weaker one from the 14th |
| VDD, VSS | | one supply, 1.08 to 1.32 V |

The first operation after reset is taken at the third rising edge after
RST_N rises, with code 3 in force; a weaker code on BAND is in force for
reads from the 14th. A stronger code than the one in force goes in force at
the next CLK fall after it is sampled; a weaker one only once the
synchronised sample has shown it at 12 successive rising edges, more than
the stated 10-cycle skew of BAND's bits (one edge for the sampling phase,
one for the synchroniser). So a skewed change never puts in force a code
weaker than both the old and the new one. KEN_N, the code in force, changes
only at CLK's fall, never inside a read. Counts from the edge after the
event, with the event outside the flip-flops' set-up and hold window (one
edge more inside it); the logic bench and the controller's self-check
(`make ctrl-test`, RTL and netlist) check them with the bits skewed by 1 to
10 cycles in both orders.

## Timing

Stated parameters, and the measured figure at each corner. Limits are the
specification's (read access) or the ones stated here (set-up, hold).

| parameter | stated | tt | ss_hot | ff_hot | sf_cold | fs_hot | run, source |
|---|---|---|---|---|---|---|---|
| clock | 50 MHz, 10 ns high | passes | passes | passes | passes | passes | march, CI run of commit 2358a0b, extracted column (512 of 512 bits) |
| set-up of ADDR before CLK's rise | 0.6 ns | 0.274 ns | 0.432 ns | 0.192 ns | 0.296 ns | 0.266 ns | decoder bench, CI run of commit 2358a0b, schematic |
| hold of every input after CLK's rise | 0.5 ns | 0.217 ns | 0.337 ns | 0.164 ns | 0.282 ns | 0.192 ns | march, CI run of commit 2358a0b, extracted column |
| read access, transistors, the corner's code | 4.0 ns (ss_hot, code 3) | 1.183 ns | 1.929 ns | (0.828 ns) | (1.478 ns) | (1.035 ns) | model bench's access run, extracted column, CI run of commit 2358a0b; in brackets: commit 9fa7a04, before the replica's load and this keeper (below) |
| read access, every code (0 to 3) | | 1.203 ns | 1.984 ns | (0.835 ns, code 3; codes 0 to 2: no read, UGDN 24, 70, 92 mV) | (1.503 ns) | (1.056 ns, codes 1 to 3; code 0: no read, UGDN 85 mV) | model bench, model; in brackets as above |
| output hold: least delay from CLK's rise to a DOUT change | | 1.166 ns | 1.900 ns | 0.833 ns | 1.508 ns | 1.029 ns | march, CI run of commit 2358a0b, extracted column |

Read access is the CLK pin's 50 % rise to the last DOUT bit's 50 % crossing,
for the slowest word (row 15, 0xAAAA) read after its inverse. The transistor
figure is the access bench's whole macro with the corner's code, run inside
the model bench (CI, at tt and ss_hot; the access bench's own run at ss_hot,
row read_access_hot, gave 1.929 ns). The figures for each code are the
model's at that corner (equations under "The timed model"), each term from
its block run there. At every corner run the output latch's late opening,
not the data path, sets the access, so every code gives the same figure: the
keeper code does not move the access (the data path with code 0 is 0.009 ns
quicker than with code 3 at tt and 0.012 ns at ss_hot, model bench, CI run
of commit 2358a0b, and is hidden). Where a code's UGDN is under 120 mV at
the corner, the model refuses the read (DOUT unknown) and the table says so.
The model's read for the corner's code is held to the transistors in row
model_access (at most 10 % apart at tt and ss_hot: 1.68 % and 2.86 %).

The figures in brackets are from `signoff sim signoff/swakeep.toml model
--corner ff_hot,sf_cold,fs_hot` outside CI on commit 9fa7a04 (model against
extracted column: errors 0.84 %, 1.68 % and 2.01 %), before the replica row
got the real rows' load (design notes, C10), which made the access at
ss_hot 0.028 ns slower (1.902 to 1.930 ns), and before this keeper; they
were not run again. The
plot below is from the same runs of commit 9fa7a04.

![Read access against corner and code](access-corners.png)

The rows setup_time and hold_time bound the stated times from the inside:
set-up is the decode of a new row (pin to the predecoders' outputs, new row
up and old down) less the CLK pin's delay to the wordline enables; hold is
the latest close of the input latches after the CLK pin over the march.

Capture set-up and hold (`make capture`: benches/capture.sp, the
synthesised controller and the decoder as transistors, as in the decoder
bench; meas/capture.py searches by bisection, to 0.02 ns, between an input
moved 0.2 ns on the wrong side of the edge, which must fail, and the stated
time, which must pass). The first operation after reset writes row 15 (a
read for the WE cases so marked) with one input moved before CLK's rise
(set-up) or after it (hold), at the pin's source, through the bench's kit
buffer as CLK. A run passes when the intended wordline of row 15 reaches
90 % of VDD and its other wordline and every other row's stay under 10 %;
for DIN, when the latched D_L0 is at 90 % before WWL15 reaches 50 % (set-up)
and holds until WWL15 has fallen to 10 % (hold). ADDR moves between rows 0
and 15 (all four bits), DIN all 16 bits. The least passing time and its
margin to the stated time, schematic, `make capture` on commit 72b5a6e
(the controller and replica row before this page's last changes):

| input | edge | ss_hot | margin | ff_hot | margin |
|---|---|---|---|---|---|
| ADDR, write | set-up (stated 0.6 ns) | 0.025 ns | 0.575 ns | 0.013 ns | 0.588 ns |
| ADDR, write | hold (stated 0.5 ns) | 0.139 ns | 0.361 ns | 0.073 ns | 0.427 ns |
| WE, 0 to 1, write | set-up | 0.100 ns | 0.500 ns | 0.037 ns | 0.562 ns |
| WE, 1 to 0, write | hold | 0.150 ns | 0.350 ns | 0.073 ns | 0.427 ns |
| WE, 1 to 0, read | set-up | 0.125 ns | 0.475 ns | 0.050 ns | 0.550 ns |
| WE, 0 to 1, read | hold | 0.019 ns | 0.481 ns | 0.019 ns | 0.481 ns |
| DIN | set-up | -0.087 ns | 0.688 ns | -0.050 ns | 0.650 ns |
| DIN | hold | 0.347 ns | 0.153 ns | 0.172 ns | 0.328 ns |

A negative time is an input that may arrive after the edge. DIN's hold is
the least margin: the 16 data latches close through their AND gate after
the address latches. ME is not moved: its latch shares the address latches'
gate and its path to the enables is WE's.

Output hold is the least delay from the CLK pin's rise to
any DOUT bit's first move over the march's reads; the specification asks
for it at ff, where it is least: 0.833 ns at ff_hot, since DOUT now holds
until the output latch opens late (0.351 ns in the CI run of commit 1bc849d,
when it opened with the wordline). The march moves
every input 0.5 ns after the clock at its sources; through the bench's kit
buffers the inputs reach the pins 0.433 to 0.463 ns after the CLK pin.

## Keeper band code and UGDN

| BAND | band | legs on | keeper current, ff, 1.32 V, 125 C |
|---|---|---|---|
| 0 | -40 to 0 C | A | 35.0 nA |
| 1 | 0 to 45 C | A, B | 69.9 nA |
| 2 | 45 to 85 C | A, B, C | 161.5 nA |
| 3 | 85 to 125 C | A, B, C, D | 466.1 nA |

Each leg is a limiter on the bias line VBP (A and B 0.15/2.5 um, C 0.25/1.4
um, D 0.5/0.6 um), an enable and a 0.15/2 um keeper gated by LBLN. The
currents are the leg_current bench's (LBL held at 0.76 VDD, LBLN low, kbias
loaded as in the macro; schematic, CI run of commit 2358a0b); the legs share
one gate, so their currents do not follow W/L (DR-25). kbias is described
below (The keepers' bias).

UGDN of every code against temperature, fast, 1.32 V, extracted column,
schematic bias branch: `make ugdn-temp` (the ugdn bench at ff_hot with each
code and temperature, on the tree of commit 2358a0b), limit 120 mV. The
bold entry is each code at its band's top plus 5 C; the entry right of it
is a sensor one band too cold:

| code | -40 C | 5 C | 27 C | 50 C | 90 C | 125 C | 130 C |
|---|---|---|---|---|---|---|---|
| 0 | 272.8 | **214.5** | 183.7 | 149.9 | 87.6 | 28.8 | 18.7 |
| 1 | 293.6 | 238.4 | 209.2 | **177.2** | 117.7 | 61.6 | 53.1 |
| 2 | 316.4 | 265.5 | 238.5 | 208.8 | **153.7** | stopped (a) | 93.8 |
| 3 | 345.3 | 299.8 | 275.7 | 249.2 | 199.7 | **152.9** | 145.9 |

(a) ngspice stopped on 'timestep too small' at node lat_en at the keeper's
flip; the schematic column gives 101.5 mV there (a signoff sim of a copy of
the ugdn bench with kbias, outside the configuration).

![UGDN against temperature for each code](ugdn-temp.png)

The ladder's trade, code by code (DR-21, DR-26). UGDN from the table above;
keeper current from `make keeper-sweep` (LBL at VDD/2, LBLN low,
schematic, a factor on the reference current, on the tree of commit
2358a0b; doc/keeper-sweep.md): the code's own, and the weakest that still holds
150 mV at its band's top plus 5 C (interpolated between factors); the
highest temperature that still holds 120 mV (a sensor that reads too cold),
interpolated in the table above; the cold read access: the access bench at
ss, 1.08 V with the code at its band's cold end (schematic column, scratch
copies of the tree with the stimulus's names rewritten, design notes S11):

| code | UGDN at band top + 5 C | keeper current, and the weakest at 150 mV | highest temperature at 120 mV | cold read access, ss, 1.08 V |
|---|---|---|---|---|
| 3 | 152.9 mV (125 C) | 482.0 nA; 454.3 nA | above 130 C (145.9 mV at 130 C; about 148 C on the schematic) | 1.718 ns at 85 C |
| 2 | 153.7 mV (90 C) | 191.2 nA; 176.0 nA | about 112 C | 1.724 ns at 45 C |
| 1 | 177.2 mV (50 C) | 102.1 nA; 51.4 nA | about 88 C | 1.725 ns at 0 C |
| 0 | 214.5 mV (5 C) | 64.3 nA; 9.4 nA | about 69 C | 1.727 ns at -40 C |

Codes 3 and 2 are sized to 150 mV. Codes 1 and 0 hold more, and code 0
more than 30 mV more, because the four legs share one gate and the
periphery's 20 um leave a limiter a range of about 9 in current, where the
iso-UGDN ladder needs about 1 : 5 : 19 : 66 (design notes, K10). The cold
codes buy no speed: the output latch's late opening sets the access (the
cold read access above spans 9 ps over the four codes). Before this keeper,
code 0 held 228.1 mV at 5 C and code 1 193.1 mV at 50 C (CI run of commit
1aff2e3). A sensor one band too cold now leaves code 1 at 90 C with
117.7 mV, under 120 mV (132.8 mV before), and code 0 at 50 C with 149.9 mV.

Rows judged in the CI run of commit 2358a0b (extracted column, schematic bias
branch, ff, 1.32 V): ugdn_band0 214.45 mV at 5 C, ugdn_band1 177.15 mV at 50 C, ugdn_band2 153.69 mV at 90 C, ugdn_hot 152.88 mV at 125 C with code 3.

Under mismatch (20 fixed-seed samples, the bias branch sampled too):
the worst sample 134.0 mV (own row ugdn_hot_mismatch) and the mean minus 3 sigma 129.2 mV (own row ugdn_hot_mismatch_3sigma), code 3, ff, 1.32 V, 125 C, extracted column, schematic bias branch, CI run of commit 2358a0b (before the bias line: worst 136.1 mV); on the schematic column 144.9 and 134.3 mV (signoff sim, runs made here). Codes 0 to 2 under the same mismatch at their bands' tops plus 5
C: `make ugdn-mismatch UGDNMM_JOBS=3` (outside CI, on the tree of commit
4dacd74, extracted column, schematic bias branch): code 0 at 5 C worst
197.4 mV, mean minus 3 sigma 190.2 mV; code 1 at 50 C 159.0 and 153.6 mV;
code 2 at 90 C 135.3 and 131.3 mV. All hold 120 mV in both figures.

A code colder than the die's temperature is the chip's error. Reset selects
code 3; a weaker code is in force for reads from the 14th rising edge after
reset or after it settles on the pins, a stronger one from the third
(Pins). The keeper sizing and its sweep: doc/keeper-sweep.md.

## The keepers' bias

kbias (cells/kbias.sch), one for the macro: a 0.15/40 um NMOS with its gate
on VDD sets the reference current into a 2.4/1.5 um PMOS diode, whose gate
VBP every leg's limiter shares; a 40/40 um PMOS decouples VBP to VDD. The
NMOS reference makes the keepers follow the read stacks' NMOS over process.
It has no loop and one operating point; VBP runs in both periphery rows
between VDD lines (shielded from PRE_N and KEN_N, design notes L4).

| figure | value | condition | run, source |
|---|---|---|---|
| supply current | 0.587 uA (own row kbias_current, at most 1 uA) | ff, 1.32 V, 125 C | leg_current, CI run of commit 2358a0b, schematic |
| the same at other conditions | 0.29 uA at ss, 1.08 V, 125 C; 0.50 uA at ss, 1.08 V, -40 C; 1.03 uA at ff, 1.32 V, -40 C | | leg_current by signoff sim, runs made here, schematic |
| VDD less VBP | 0.30 V at ff, 1.32 V, 125 C; 0.48 V at ss, 1.08 V, -40 C | | the same runs |
| code 3's keeper current, LBL at 0.76 VDD | tt 394.9, ss_hot 176.2, ff_hot 466.1, sf_cold 405.5, fs_hot 349.1 nA | each corner | leg_current; ff_hot in the CI run of commit 2358a0b, the others by signoff sim, schematic |
| a leg's current mismatch, sigma over mean | A 0.050, B 0.070, C 0.052, D 0.049 (own rows leg_match_a to _d, at most 0.08) | ff, 1.32 V, 125 C, 20 samples, kbias sampled | leg_current, CI run of commit 2358a0b, schematic |
| keepers within 5 % of their final current after VDD | tt 7.3 us, ss_hot 12.0 us, ff_hot 7.4 us, sf_cold 7.0 us, fs_hot 8.3 us (own row bias_settle, at most 20 us: RST_N's least low time) | VDD from 0 in 1 us through 10 ohm | power_up, CI run of commit 2358a0b, schematic |
| the bias line's largest move in an access phase | tt 1.19, ss_hot 1.38, ff_hot 1.86, sf_cold 0.67, fs_hot 1.76 mV (own row vbp_move, at most 5 mV) | the march | march, CI run of commit 2358a0b, extracted column, schematic bias branch |
| share of the leakage | 2.29 nA a bit | ff, 1.32 V, 125 C | leakage, CI run of commit 2358a0b |

## Energy and leakage

| figure | value | condition | run, source |
|---|---|---|---|
| read energy, checkerboard word (mean over the march's reads) | 2.56 pJ (limit 3 pJ; 2.65 pJ before this keeper) | tt, 1.2 V, 27 C. Timing and energy figures are for 20 fF of wire and one sg13g2_dfrbpq_1 D input on each DOUT pin. The read energy includes that load's charge. | march, CI run of commit 2358a0b, extracted column |
| the same at the other corners | ss_hot 2.07 pJ, ff_hot 3.52 pJ, sf_cold 2.05 pJ, fs_hot 3.24 pJ (before: 2.14, 3.63, 2.12, 3.34 pJ) | the same DOUT load | march, CI run of commit 2358a0b, extracted column |
| read energy, 16 ones read after 16 ones, both reads with the corner's code | 2.76 pJ (own row, limit 3 pJ: met; 2.92 pJ before this keeper, CI run of commit 1aff2e3; 3.78 pJ in that of commit 1bc849d, before the late output latch) | tt, 1.2 V, 27 C, the same DOUT load | read_energy_ones, CI run of commit 2358a0b, extracted column |
| leakage a bit, worst stored value | 10.10 nA: the cells 7.81 nA, kbias 2.29 nA (0.587 uA over 256 bits) (stretch limit 2 nA: unmet) | ff, 1.32 V, 125 C | leakage, CI run of commit 2358a0b, schematic bitcells and kbias |

Read energy is the charge from the macro's VDD over a whole read cycle times
VDD: for the checkerboard, the mean over the march's reads (8 of 16 bits
discharge their bitlines); for all ones, a word of 16 ones read after a word
of 16 ones, which discharges every LBL and GBL; DOUT does not move, since
the output latch opens only once the GBL has fallen (dout_pulsed 0 in that
run; design notes, E2). The first read after a band change that turns legs
off costs more: the legs' limiters, drawn down in the read before, recharge
from VDD (3.02 pJ for the second read of ones with the first at code 3,
CI run of commit cadff25; design notes, E3). Leakage is the bitcell's own current from VDD
and from its precharged LBL, and the bias branch's current spread over the
256 bits; about 7 nA a bit is the floor that the kit's devices set in the
cells at that corner (design notes, B1).

## Bitcell

| figure | value | condition | run, source |
|---|---|---|---|
| hold SNM, mean minus 3 sigma | 368.8 mV (limit 120 mV) | tt, 1.08 V, 125 C, 50 mismatch samples | hold_snm, CI run of commit 2358a0b, schematic bitcell |
| write time, worst sample | 0.310 ns (limit 1.5 ns; 0.285 ns before the row lines carried the extracted capacitance) | ss, 1.08 V, -40 C, 50 mismatch samples, both directions | write, CI run of commit 1aff2e3, schematic bitcell |
| value kept after the write closes, the write bitlines moving 0.474 ns after WWL has closed (the macro's least, order_wwl_write) | 1080 mV, least of 50 samples | same run | write, CI run of commit 1aff2e3, schematic bitcell |
| cold speed-up, code 0 against code 3 | -0.06 % (t_hot 1.161 ns, t_cold 1.162 ns: the output latch's late opening sets both) (stretch limit 15 %: unmet, out of reach) | tt, -40 C | access_codes, CI run of commit 2358a0b, extracted column |

## The timed model

rtl/swakeep_model.sv has the macro's pins and cycle, the controller's RTL
inside, 16 words of storage, and these equations:

    t_access(code) = t_ctrl + max(t_dec + t_lbl(code) + t_out,
                                  t_far_rise + t_lat + t_q)
    read valid     = UGDN(code) >= 120 mV, the code held through the read,
                     and the data in before the output latch closes

The first branch is the data path (CLK to RWL_EN, the row, the LBL, the GBL
and the open latch); the second the output latch's late opening (the
replica row's EN_FAR, the delay cell, LAT_EN, the latch and DOUT driver).
DOUT holds its word until the latch opens and takes the new word
t_access(code) after CLK's rise. Its terms are plusargs with no defaults;
the model bench (meas/model_bench.py) writes them from block runs at the
corner: the decoder bench (CLK pin to RWL_EN at the row drivers, RWL_EN to
RWL, the replica's EN_FAR delays, EN_FAR to LAT_EN at the columns;
schematic), benches/model_column.sp with each code (RWL to LBLN, LBLN to
DOUT with the latch open, LAT_EN to DOUT with the GBL settled; extracted
column) and the ugdn bench with each code (extracted column). t_out and t_q
are the largest of the four column runs'.

| term | tt | ss_hot | run, source |
|---|---|---|---|
| t_ctrl | 0.203 ns | 0.322 ns | decoder bench in the model bench, CI run of commit 2358a0b, schematic |
| t_dec | 0.131 ns | 0.211 ns | same |
| t_far_rise (RWL_EN at the row drivers to EN_FAR's rise) | 0.268 ns | 0.434 ns | same |
| t_far_fall (CLK pin's fall to EN_FAR's fall) | 0.524 ns | 0.837 ns | same |
| t_lat (EN_FAR's rise to LAT_EN at the columns) | 0.433 ns | 0.706 ns | same |
| t_lbl(0), t_lbl(1), t_lbl(2), t_lbl(3) | 0.261, 0.264, 0.267, 0.270 ns | 0.429, 0.433, 0.437, 0.441 ns | model_column, CI run of commit 2358a0b, extracted column, schematic bias branch |
| t_out (LBLN to DOUT, latch open) | 0.298 ns | 0.496 ns | model_column, CI run of commit 2358a0b, extracted column |
| t_q (LAT_EN to DOUT, GBL settled) | 0.300 ns | 0.522 ns | model_column, CI run of commit 2358a0b, extracted column |
| UGDN(0) .. UGDN(3) at the corner's temperature | 230.7, 254.9, 287.4, 328.5 mV | 143.0, 171.1, 216.7, 273.8 mV | ugdn bench, CI run of commit 2358a0b, extracted column, schematic bias branch |
| model's read access, the corner's code | 1.203 ns | 1.984 ns | model, CI run of commit 2358a0b |
| transistors' read access, the corner's code | 1.183 ns | 1.929 ns | access bench, CI run of commit 2358a0b, extracted column |
| model's error (row model_access, at most 10 %) | 1.68 % | 2.86 % | CI run of commit 2358a0b |
| model's own read access at ss_hot (own row model_access_hot, at most 4.0 ns) | | 1.984 ns | model, CI run of commit 2358a0b |

The logic bench (benches/logic_bench.sv, Icarus, row logic_bench) runs the
model with the architecture's stage budgets as its terms: writes and reads
of every row, reset inside reads and writes, ME low cycles, and the band
code changed at several CLK phases with its two bits skewed in both orders;
it checks DOUT and the code in force at every read, and that no enable, A_L, D_L or KEN_N moves inside CLK's high phase: 0 failures in 2044705 checks (CI run of commit 2358a0b).

## The controller

rtl/swakeep_ctrl.sv, synthesised by Yosys onto the kit's standard cells
(syn/swakeep_ctrl.tcl); its netlist is what every macro bench simulates.
Reset test (benches/logic_reset.sv, the netlist in Icarus with every other
input unknown): 0 unknown outputs once reset has taken effect (CI run of commit 2358a0b). 85 cells, 1848.9 um2 (Yosys). Placed and routed with the kit's OpenROAD flow
(flow/, mk/flow.mk; CORNERS = slow fast, 5 % derate, the constraints and
what each exception is for in flow/swakeep_ctrl.sdc), CI run of commit 2358a0b (the same figures as in that of 1aff2e3):

| figure | slow | fast |
|---|---|---|
| setup slack | 0.099 ns | 0.393 ns |
| hold slack | 0.024 ns | 0.163 ns |
| detailed-routing violations | 0 | |

The flow builds no clock tree (design notes, F2): the CLK port drives 13
loads and the data latches' AND gate (u_latch_gd, an x2 cell) 16, over the
kit's fanout of 8 (the flow's report, CI run of commit 1aff2e3). Latch ends that borrow time at slack
exactly 0 are left out of the setup figure (flow/report.tcl).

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

X7, fs_hot's own conditions (fast NMOS, slow PMOS, 1.32 V, 125 C) with code
3, where no row runs UGDN: 195.5 mV (at least 120 mV), the crossings' ugdn
run alone (`make build/crossings/ugdn_X7.log`, without mismatch) on commit
72b5a6e, extracted column. The other benches were not run at X7, and the
table above and doc/crossings.md were not made again since commit f8aaf8f.
All of these ran before the keeper's limiters moved onto the bias line
(commit 2358a0b) and were not run again on it: the UGDN and leakage figures
above are the old keeper's. On the new keeper, UGDN at ff, 1.08 V with the
drawn codes: 143.9, 146.8, 171.9 and 210.5 mV (codes 3, 2, 1, 0 at 125, 90,
50, 5 C; schematic, keeper sweep bench, runs made here), and at fs_hot with
code 3 177.5 mV (schematic, a copy of the ugdn bench with kbias).

## The column

![The column's layout, turned on its side, foot at the left](column-layout.png)

| figure | value | run |
|---|---|---|
| size | 4.0 x 84.87 um (339.5 um2; bounding box with well overhang 352.33 um2); 4.0 x 209.36 um before this keeper | layout/column.tcl; signoff's column.area_um2 |
| share | 16 bitcells 54.7 %, two lbl_periph 33.8 %, gbl_out 11.5 % | cell heights 2.90, 14.355, 9.76 um |
| DRC (kit deck), LVS | 0 errors; match (178 devices; 314 before) | signoff/column.toml, CI run of commit 2358a0b |
| wiring of the extracted column | 138.69 fF in all; VBP 6.81 fF, 6.01 fF of it to VDD, PRE_N to VBP 6.3 aF | `signoff extract signoff/column.toml column` on commit 2358a0b's layout |
| row lines of the extracted column, a column | RWL 1.161 to 1.173 fF, WWL 1.405 to 1.421 fF (18.77 and 22.73 fF over 16 columns for the heaviest row, the replica row's load); the bitcell rows are drawn as before, the figures are from commit bd243f9's layout and were not extracted again | `signoff extract signoff/swakeep.toml column` |
| LU.b: farthest N+ outside a well from a substrate tie | 3.53 um (at most 20 um) | own rule script (meas/rules.py), CI run of commit 2358a0b |
| wide-line spacing margin | 1.0 um, the script's cap: no wide line has a neighbour within its rule's space plus 1 um | own rule script, CI run of commit 2358a0b |

## The macro's area

An estimate: the column and kbias are drawn. The other blocks are counted by
their devices, each MOS at the area that the controller's kit cells take a
MOS (the flow's cell area over its MOS count) at 70 % utilisation, and the
replica row's 16 cells as bitcells.

| block | counted as | area (um2) |
|---|---|---:|
| 16 columns | drawn, 16 x 4.0 x 84.87 um | 5,432 |
| kbias | drawn, 85.0 x 24.7 um (layout/kbias.tcl) | 2,100 |
| controller | the flow's cell area, 1,950 um2 (CI run of commit 2358a0b), at 70 % utilisation | 2,786 |
| decoder | 326 MOS at 2.26 um2 a MOS, and the replica row's 16 bitcells at 11.6 um2 | 922 |
| 16 write drivers | 192 MOS at 2.26 um2 | 434 |
| line drivers | 24 MOS at 2.26 um2 (the en_drivers are wider than a kit cell's devices: an underestimate) | 54 |
| the macro | | 11,728, 45.8 um2 a bit |

The columns alone are 21.2 um2 a bit (52 um2 before this keeper); kbias,
most of it its decoupling device, is 18 % of the macro. The MOS counts are the CI run's
(doc/ci-cost.md, MOS by block); 2.26 um2 a MOS is the controller's 1,950 um2
over its 1,234 MOS at 70 %.

The kit's own SRAM macro RM_IHPSG13_2P_64x32_c2 (2,048 bits, two ports) is
52,620.88 um2 by its Liberty's area, 25.7 um2 a bit.

## Not characterised

The 64-row bank (only its read path, `make bank60`, on the schematic); the
capture of ME apart from the address's and WE's; RST_N's fall inside the
inputs' set-up and hold window.
