Swakeep: cases from the second review of the plan
===================================================

The second review of the plan (issue 4) found four cases by reading the plan
and the specification. Each case that held for the plan is entered here in
short, with the run that showed it and where it stands. The first review's
findings (DR-1 to DR-13) and their tests are in the README's review table.

Case 1: write drivers pulled both write bitlines low under an open WWL
-----------------------------------------------------------------------

Held for the plan. The plan let WEN fall with CLK while the written row's
WWL stays high for the enable driver's and row driver's delays; with both
write bitlines low, both storage nodes are pulled down and mismatch picks
the stored value. EN_FAR sensed the enable line, not a loaded wordline.

Shown by: the write bench run outside the configuration with WEN falling
0.55 ns before WWL closed (WWL fully open, both bitlines low): a written 1
was lost at tt and at fs_hot (storage-node margin -1.2 V and -1.32 V,
schematic). With WEN falling together with WWL the value held at every
corner, so the race is timing-dependent, as the case says.

Fixed: WEN is the latched ME and WE, not gated by CLK, so it and D_L change
only when the input latches open after EN_FAR is low; EN_FAR is now the OR
of a replica row's RWL and WWL at their far end (a 17th row driver loaded as
a real row), so the handshake waits for a loaded wordline to close. Kept as
a row of the project's configuration: ``write_kept`` (the stored value's
margin a few ns after the write has closed in the macro's order, 50 mismatch
samples at ss, 1.08 V, -40 C, at least 600 mV). The write bench uses the
real closing order (WEN falls 0.3 ns after WWL is low at the far cell).

Case 2: no configuration gates the column's DRC and LVS
-------------------------------------------------------

Held for the plan: only a kind models configuration was planned, and the
access rows could pass on schematic columns with estimated wires.

Not built yet: the column is not drawn. The rule is written into the
pending item ``column-layout``: once drawn, the column gets a kind analog
configuration of its own (DRC, LVS, extraction) and its ``layout`` key in
``signoff/swakeep.toml``, and the access and access_codes benches use its
extracted netlist for every column and fail when it is missing. Until then
read_access_hot, ugdn_hot and cold_speedup run on the schematic column and
every figure of theirs says so.

Case 3: raising U* oversized the keepers
----------------------------------------

Held for the plan: raising U* until the hot keeper carries a real share of
the read current makes code 3 stronger than its margin needs and slows the
hot read, the reference of cold_speedup.

Fixed: U* is fixed at 150 mV and each code's keeper is the weakest leg set
that meets it at its band's top temperature plus 5 C (docs/keeper-sweep.md).
Codes 3 and 2 sit at 151 mV; codes 1 and 0 hold 193 and 228 mV, because the
weakest keeper that meets 150 mV there would need a limiter channel of
about 105 um and 480 um; the legs stop at 61 um. The keeper then carries
0.1 to 1.1 % of the read current, so cold_speedup is missed (1.83 % in the
CI run of commit 119b45a, schematic column) and carried as unmet
(signoff/pending), as the case foresaw.

Case 4: hold time stated at the fast corner
--------------------------------------------

Held for the plan: the CLK-pin-to-latch-close delay is longest at slow and
low supply, not at fast.

Fixed: the delay is measured at every corner. The march prints the latest
close of the input latches after the CLK pin (the data latches close one AND
gate after the others): 0.161 ns at ff_hot, 0.213 ns at tt, 0.330 ns at
ss_hot (CI run of commit 119b45a, schematic); the decoder bench gave the
other latches' close at ss, 1.08 V as 0.107 ns at 125 C and 0.109 ns at
-40 C. The stated hold time is the largest plus margin: 0.5 ns. The march
moves every input 0.5 ns after the clock at its sources, which is 0.433 to
0.463 ns after the CLK pin at the pins, at every corner, in reads and
writes, and the project's row ``hold_time`` holds the latest close to the
stated 0.5 ns at every corner.
