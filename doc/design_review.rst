Swakeep: review table
=====================

Both reviews of the plan in one table. DR-1 to DR-13 come from the design
review of the architecture (serious findings DR-1 to DR-9, minor DR-10 to
DR-13); DR-14 to DR-17 from the second review, which read the plan and the
specification against the first circuit. Each row gives the failing case,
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
     - met at all five corners (least 0.253 and 0.110 ns at ff_hot, CI run
       of commit 9fa7a04, extracted column)
   * - DR-2
     - Output latch closes on the edge that starts the GBL precharge.
     - serious
     - PRE_N falls only when LAT_EN and EN_FAR are low; LAT_EN, which now
       opens late from the replica row (design notes, E2), still falls with
       CLK.
     - March, both patterns; own row ``order_laten_gbl``.
     - met (least 0.623 ns, ff_hot, CI run of commit 9fa7a04, extracted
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
     - Agreement register; the hotter code holds meanwhile.
     - ``make ctrl-test``: 768 skewed cases in both orders and at several CLK
       phases, RTL and synthesised netlist; the logic bench
       (benches/logic_bench.sv, row ``logic_bench``) around the timed model:
       1080 skewed cases in both orders at several CLK phases, checking DOUT
       and the code in force at every read.
     - self-check passes; logic bench met: 0 failures in 59323 checks (CI run of commit 9fa7a04)
   * - DR-5
     - Planted keeper fault changed nothing at code 3.
     - serious
     - Leg D's enable tied to VDD instead.
     - ``[[fault]]`` tests/faults/legd_enable_vdd.patch (schematic and
       drawing) fails ``ugdn_hot``.
     - caught: 92.4 mV at ff_hot (CI run of commit 9fa7a04, extracted
       column). The model's own row is its read access at ss_hot
       (``model_access_hot``), which the read-stack fault
       (tests/faults/read_stack_keeper_l.patch) fails: 4.307 ns at ss_hot; the same
       patch fails ``read_access_hot``: 4.127 ns at ss_hot
   * - DR-6
     - Hold time assumed zero.
     - serious
     - Hold measured at every corner and stated (0.5 ns).
     - Own row ``hold_time`` on the march.
     - met (latest close 0.337 ns, ss_hot, CI run of commit 9fa7a04)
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
     - stretch row unmet, out of reach: -0.09 % (extracted column, CI run
       of commit 9fa7a04, with the late output latch), bound 4.48 %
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
     - met: 2.66 pJ at tt, the worst word 2.93 pJ with the late output
       latch (design notes E2, attempt 3; CI run of commit 9fa7a04,
       extracted column)
   * - DR-14
     - Write drivers pull both write bitlines low under a still-open WWL.
     - serious
     - WEN is the latched ME and WE; EN_FAR from a loaded replica row.
     - Write bench in the macro's closing order; own row ``write_kept``.
     - met: 1080 mV in all 50 samples (ss, 1.08 V, -40 C, schematic
       bitcell, CI run of commit 9fa7a04)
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
       read_access_hot 1.902 ns on the extracted column (CI run of commit
       9fa7a04)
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
     - met (0.337 ns, ss_hot, CI run of commit 9fa7a04)
