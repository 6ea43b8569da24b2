Swakeep: review table
=====================

Both reviews of the plan in one table. DR-1 to DR-13 come from the design
review of the architecture (serious findings DR-1 to DR-9, minor DR-10 to
DR-13); DR-14 to DR-17 from the second review, which read the plan and the
specification against the first circuit; DR-18 to DR-21 from the review of
the built macro; DR-22 to DR-26 from the review of the compact keeper plan. Each row gives the failing case,
its severity, the fix (or why none), the test or run that covers it, and
where it stands. A figure names its run and whether it comes from the
schematic or the extracted column; "CI run" is ``.ci/run`` on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 25 15

   * - case
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - DR-1
     - Input latches reopen at CLK's fall while the wordline is still open;
       the next data reach the written row.
     - serious
     - Falling-edge handshake: latches open and precharge starts only once
       EN_FAR (the replica row's far end) is low.
     - The march changes every input at the stated hold time, opposite data
       in adjacent rows, every corner; own rows ``order_enfar_pren``,
       ``order_enfar_latch``.
     - met at all five corners (least 0.253 and 0.109 ns at ff_hot, CI run
       of commit 1aff2e3, extracted column); measured from the real rows
       too since DR-18
   * - DR-2
     - Output latch closes on the edge that starts the GBL precharge.
     - serious
     - PRE_N falls only when LAT_EN and EN_FAR are low; LAT_EN, which now
       opens late from the replica row (design notes, E2), still falls with
       CLK.
     - March, both patterns; own row ``order_laten_gbl``.
     - met (least 0.630 ns, ff_hot, CI run of commit 1aff2e3, extracted
       column)
   * - DR-3
     - Read stack gated by QB gave DOUT = not Q.
     - serious
     - Read stack gated by Q, non-inverting latch.
     - The march scores DOUT against the word written; tests/test_readout.py
       fails an inverted word.
     - met: 512 of 512 bits at every corner
   * - DR-4
     - Band code synchronised bit by bit passes through a weaker code.
     - serious
     - Agreement register; the hotter code holds meanwhile (since DR-19: a
       weaker code only after 12 equal samples).
     - ``make ctrl-test``: 2,688 skewed cases (skews under a period and of
       1 to 10 periods, both orders, 8 CLK phases), RTL and synthesised
       netlist; the logic bench (benches/logic_bench.sv, row
       ``logic_bench``) around the timed model: 3,456 skewed cases at 9
       phases, checking DOUT and the code in force at every read.
     - self-check passes; logic bench met: 0 failures in 2044705 checks,
       with the skews of DR-19 (CI run of commit 1aff2e3)
   * - DR-5
     - Planted keeper fault changed nothing at code 3.
     - serious
     - Leg D's enable tied to VDD instead.
     - ``[[fault]]`` tests/faults/legd_enable_vdd.patch (schematic and
       drawing) fails ``ugdn_hot``.
     - caught: 92.4 mV at ff_hot (CI run of commit 1aff2e3, extracted
       column). The model's own row is its read access at ss_hot
       (``model_access_hot``), which the read-stack fault
       (tests/faults/read_stack_keeper_l.patch) fails: 4.307 ns at ss_hot; the same
       patch fails ``read_access_hot``: 4.127 ns at ss_hot
   * - DR-6
     - Hold time assumed zero.
     - serious
     - Hold measured at every corner and stated (0.5 ns).
     - Own row ``hold_time`` on the march.
     - met (latest close 0.337 ns, ss_hot, CI run of commit 1aff2e3); the
       capture itself: ``make capture`` (lesser finding, below)
   * - DR-7
     - Short benches read before the agreed code is in force.
     - serious
     - Measured reads after the code is agreed and after a read of the
       inverse word.
     - access, access_codes and the march print the code in force at the
       measured edge and fail unless it is the one asked for.
     - met
   * - DR-8
     - Cold speed-up of 15 % out of reach as planned.
     - serious
     - Iso-UGDN sizing with U* = 150 mV; the row stays a stretch row with
       three recorded attempts.
     - ``make keeper-sweep``; access_codes prints keeper and read currents;
       attempts 1 to 3 in doc/design-notes.md, K4.
     - stretch row unmet, out of reach: -0.11 % (extracted column, CI run
       of commit 1aff2e3, with the late output latch), bound 4.48 %
       (signoff/pending)
   * - DR-9
     - The 64-row bank does not fit the GBL and enable budgets.
     - serious
     - GBL and pull-down sized for 60 fF; hand-sized en_driver.
     - ``make bank60`` at ss_hot.
     - RWL to DOUT 1.03 ns (bank60, ss_hot, schematic)
   * - DR-10
     - LBL inverter's trip point had the sign backwards.
     - minor
     - High-trip inverter chosen with the legs.
     - doc/keeper-sweep.md
     - closed
   * - DR-11
     - UGDN met trivially near Vn = 0.
     - minor
     - Rising crossing only.
     - tests/test_ugdn.py (known answers)
     - passes
   * - DR-12
     - UGDN at low supply had no run.
     - minor
     - Run in the crossings.
     - ugdn at ff and fs, 125 C, 1.08 V; the crossings (doc/crossings.md)
     - 145.6 mV (ff) and 184.1 mV (fs), code 3, schematic; 146.1 mV at ff,
       1.08 V, 125 C in the crossings (schematic column)
   * - DR-13
     - Energy budget counted 32 LBLs.
     - minor
     - Read energy measured from the macro's supply over whole read cycles.
     - Row ``read_energy`` on the march; own row ``read_energy_ones``.
     - met: 2.65 pJ at tt, 16 ones after 16 ones 2.92 pJ with the late output
       latch (design notes E2, E3; CI run of commit 1aff2e3, extracted
       column)
   * - DR-14
     - Write drivers pull both write bitlines low under a still-open WWL.
     - serious
     - WEN is the latched ME and WE; EN_FAR from a loaded replica row.
     - Write bench in the macro's closing order; own row ``write_kept``.
     - met: 1080 mV in all 50 samples (ss, 1.08 V, -40 C, schematic
       bitcell, closing 0.474 ns after WWL, the macro's least since DR-18;
       CI run of commit 1aff2e3)
   * - DR-15
     - No configuration gates the column's DRC and LVS; access could pass
       on a schematic column with estimated wires.
     - serious
     - signoff/column.toml (kind analog): DRC, LVS, extraction, ugdn_column;
       in signoff/swakeep.toml the column has its layout key, so the
       macro's benches simulate its extracted netlist and fail without it.
     - ``signoff run signoff/column.toml``; read_access_hot, the ugdn rows
       and function_corners in ``signoff run signoff/swakeep.toml``.
     - column: DRC 0, LVS match, ugdn_column met at tt, ss_hot, ff_hot;
       read_access_hot 1.930 ns on the extracted column (CI run of commit
       1aff2e3)
   * - DR-16
     - Raising U* oversizes the keepers and slows the hot read.
     - serious
     - U* fixed at 150 mV; each code the weakest legs that meet it.
     - ``make keeper-sweep``; the four ugdn rows.
     - fixed; cold_speedup carried as unmet
   * - DR-17
     - Hold time stated at the fast corner, where the latch closes soonest.
     - serious
     - Measured at every corner; the largest plus margin stated.
     - Own row ``hold_time``; the decoder bench's t_hold_ns.
     - met (0.337 ns, ss_hot, CI run of commit 1aff2e3)
   * - DR-18
     - The replica row is lighter than every real row (schematic cells and
       an estimated wire against 16 extracted columns and the same estimate
       counted again), so EN_FAR can fall before a real wordline has closed;
       the order rows were measured from EN_FAR.
     - serious
     - The real rows lose the double-counted estimate; the replica keeps
       its 16 cells and carries the extracted row lines' capacitance,
       18.77 fF (RWL) and 22.73 fF (WWL) over 16 columns (design notes,
       C10). The write bench closes with the macro's least delay.
     - Own rows ``order_wwl_write`` (the accessed row's WWL at 10 % to the
       first move of WBL, WBLB or D_L) and ``order_rwl_pren`` (its RWL at
       10 % to PRE_N's fall) on the march at every corner, beside the EN_FAR
       rows; ``write_kept`` with t_close = 0.474 ns.
     - met at all five corners: order_wwl_write least 0.474 ns and
       order_rwl_pren least 0.262 ns, both at ff_hot; write_kept 1080 mV in
       all 50 samples (CI run of commit 1aff2e3; extracted column, the
       write bench's bitcell schematic)
   * - DR-19
     - Band bits skewed by more than two cycles put a colder code in force.
     - serious
     - A stronger code at once; a weaker one only after 12 equal samples,
       more than the stated 10-cycle skew (design notes, C11).
     - ``make ctrl-test`` (RTL and netlist) and the logic bench (row
       ``logic_bench``): the bits skewed by 1 to 10 cycles in both orders at
       several phases, every ordered pair of codes; at every read the code
       in force is never weaker than both the code before and after.
     - met: ``make ctrl-test`` 0 failures on RTL and netlist (2,688 band
       cases); logic_bench 0 failures in 2,044,705 checks (CI run of commit
       1aff2e3)
   * - DR-20
     - Reset inside a write drops WEN under an open wordline.
     - serious
     - me_l and KEN_N cleared from the latched reset rst_l, as A_L and D_L
       are (design notes, C12).
     - The logic bench checks that no enable, A_L, D_L or KEN_N moves
       inside CLK's high phase across resets at seven phases of reads and
       writes; ``make reset-write``: reset inside a write at tt, whole
       macro, the word and its two neighbours read back.
     - met: logic_bench as above; ``make reset-write``: reset 2.03 ns into
       a write of row 7, which reads back its new word in 16 of 16 bits,
       rows 6 and 8 theirs (tt, extracted column, work tree of commit
       cadff25)
   * - DR-21
     - The cold codes are stronger than their bands need.
     - serious
     - Codes 0 and 1 sized toward 150 mV as far as the compact periphery
       allows: A and B at the limiter envelope's weakest (design notes, K10).
     - The four ugdn rows; ``make ugdn-temp``; the keeper sweep.
     - partly met: code 1 holds 177.2 mV at 50 C (193.1 before), code 0
       214.5 mV at 5 C (228.1 before), extracted column, ``make ugdn-temp``
       on commit 2358a0b; code 0 stays more than 30 mV over 150 mV, for the
       reason in K10
   * - DR-22
     - Short limiters mismatch by a quarter.
     - serious
     - Limiters and diode of W x L at least 0.3 um2 (0.375 to 3.6 um2).
     - Own rows leg_match_a to leg_match_d (sigma over mean of each leg's
       current, 20 samples, bias branch sampled, at most 0.08);
       ugdn_hot_mismatch_3sigma beside the worst-sample row;
       ``make ugdn-mismatch`` for codes 0 to 2.
     - met: leg_match 0.050, 0.070, 0.052, 0.049; ugdn_hot_mismatch worst
       134.0 mV, mean minus 3 sigma 129.2 mV (CI run of commit 2358a0b,
       extracted column, schematic bias branch); ``make ugdn-mismatch``
       (tree of commit 4dacd74): code 0 197.4 and 190.2 mV, code 1 159.0
       and 153.6 mV , code 2 135.3 and 131.3 mV (worst, mean minus 3 sigma)
   * - DR-23
     - The bias branch's current, decoupling and power-up conflict.
     - serious
     - kbias draws 0.587 uA at ff, 1.32 V, 125 C, counted in the leakage;
       VBP decoupled to VDD by a 40/40 um PMOS and run between VDD lines;
       RST_N held low at least 20 us after VDD (design notes, K8, K9, L4).
     - Own rows kbias_current, bias_settle (power_up bench, every corner)
       and vbp_move (the march, every corner).
     - met: kbias_current 0.587 uA; bias_settle 12.0 us at ss_hot (at most
       20 us); vbp_move at most 1.86 mV (ff_hot) of 5 mV (CI run of commit
       2358a0b); the cost: 1600 um2 of decoupling and the 20 us
   * - DR-24
     - Column-only benches would put an ideal source on the bias line.
     - serious
     - Every periphery bench instantiates kbias, loaded by the other
       columns' limiter gates and the line's wire (build/bench/vbp_load.spice,
       written from lbl_periph's netlist); both configurations list kbias.
     - The ugdn, model, leg_current, power_up, leakage, keeper-sweep and
       bank benches.
     - met: no bench holds a source on VBP; the ugdn figures are
       "extracted column, schematic bias branch"
   * - DR-25
     - One leg's sweep does not size mirrored legs.
     - serious
     - Each code swept as a whole with kbias (a factor on the reference
       current) at its band's top plus 5 C, at ff, 1.32 V and 1.08 V.
     - ``make keeper-sweep``, ``make keeper-sweep-low`` (doc/keeper-sweep.md).
     - met: each code's keeper current and the weakest that holds 150 mV
       (code 3 482.0 and 454.3 nA, code 2 191.2 and 176.0 nA, ff, 1.32 V;
       ``make keeper-sweep`` on the tree of commit 2358a0b, schematic);
       at ff, 1.08 V the drawn codes hold 143.9 to 210.5 mV (runs made here
       by signoff sim; ``make keeper-sweep-low`` itself not run)
   * - DR-26
     - Iso-UGDN for the cold codes costs height and a sensor's tolerance for
       little speed.
     - serious
     - The cold codes are not pushed to iso: the trade recorded code by code
       in the datasheet (UGDN, keeper current against the weakest at 150 mV,
       highest temperature at 120 mV, cold read access).
     - ``make ugdn-temp``, the keeper sweep, the access bench at each band's
       cold end.
     - met as a record: a sensor one band too cold leaves code 1 at 90 C
       with 117.7 mV (under 120 mV) and code 0 at 50 C with 149.9 mV; the
       cold read access spans 9 ps over the four codes (ss, 1.08 V,
       schematic column)
   * - lesser
     - The hold row is the CLK-to-latch-gate delay, not a capture; UGDN at
       fs, 1.32 V, 125 C has no run; no wire resistance is extracted.
     - minor
     - A capture bench; the crossing X7; none for the resistance.
     - ``make capture`` (ADDR, WE, DIN by bisection at ss_hot and ff_hot);
       ``make crossings`` at X7.
     - capture: least margin 0.153 ns (DIN hold, ss_hot) against the stated
       0.5 ns, schematic, ``make capture`` on commit 72b5a6e; UGDN at X7
       195.5 mV, extracted column, on commit 72b5a6e; resistance open
