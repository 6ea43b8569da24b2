# Swakeep controller: CLK at 50 MHz, pin timing at the macro's pins, 5 %
# derate. Read by every stage of the flow and by flow/report.tcl.
create_clock -name CLK -period 20 [get_ports CLK]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Pins driven as in the benches (a kit buffer each); EN_FAR by the replica
# row's OR gate. Loads: an en_driver, a predecoder or a write driver and its
# wire (spice/swakeep.spice), at most about 12 fF.
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {CLK RST_N ME WE ADDR[*] DIN[*] BAND[*]}]
set_driving_cell -lib_cell sg13g2_or2_2 [get_ports EN_FAR]
set_load 0.012 [all_outputs]

# ME, WE, ADDR, DIN: set up 0.6 ns before CLK's rise, held 0.5 ns after it
# (stated); the input latches close at CLK's rise.
set inputs [get_ports {ME WE ADDR[*] DIN[*]}]
set_input_delay -clock CLK -max 19.4 $inputs
set_input_delay -clock CLK -min 0.5 $inputs

# EN_FAR rises after CLK's rise and falls after its fall, following RWL_EN or
# WWL_EN through the decoder's replica row: 0.25 to 1.0 ns after CLK at the
# clock gates (decoder bench: wordlines 0.22 to 0.52 ns after the CLK pin,
# doc/crossings.md; EN_FAR 0.12 to 0.29 ns after them, design notes C7).
set en_far [get_ports EN_FAR]
set gate_clk [get_pins u_rwl_en/A]
set_input_delay -clock CLK -reference_pin $gate_clk -rise -max 1.0 $en_far
set_input_delay -clock CLK -reference_pin $gate_clk -rise -min 0.25 $en_far
set_input_delay -clock CLK -reference_pin $gate_clk -clock_fall -fall -max 1.0 -add_delay $en_far
set_input_delay -clock CLK -reference_pin $gate_clk -clock_fall -fall -min 0.25 -add_delay $en_far

# Outputs. A_L reaches the predecoders, and WEN and D_L the write drivers,
# no later than RWL_EN and WWL_EN leave for the wordlines: predecoder and
# write driver take about as long as the en_driver and row driver that the
# enables then pass (two gates each). KEN_N changes at CLK's fall and is in
# force by the next rise. RWL_EN, WWL_EN, LAT_EN, PRE_N are CLK gated: their
# enables are checked at the gates below.
set_output_delay -clock CLK -reference_pin [get_ports RWL_EN] 0 [get_ports {A_L[*]}]
set_output_delay -clock CLK -reference_pin [get_ports WWL_EN] 0 [get_ports {WEN D_L[*]}]
set_output_delay -clock CLK 0 [get_ports {KEN_N[*]}]

# exceptions
# RST_N asserts asynchronously; its release passes the two-flip-flop reset
# synchroniser (rst_r1, rst_s), and the band registers that it also resets
# hold their reset value or are the band synchroniser's first stage. Its
# assertion opens the synchroniser's clock gate (GATE = !rst_s) at any time:
# the gate's latch takes it in CLK's low phase, both flip-flops held in reset.
set_false_path -from [get_ports RST_N]
# BAND is asynchronous into the band synchroniser's first stage.
set_false_path -from [get_ports {BAND[*]}] -to [get_pins {s1n*/D}]

# The loop latch_g -> me_l, we_l -> LAT_EN -> latch_g is cut at LAT_EN's
# entry to the latch gate: LAT_EN is high only inside CLK's high phase, so
# CLK's own pin times the gate's edges (the timer cut this arc anyway). The
# cut also ends EN_FAR's way through u_far_dly and u_lat_en there.
set_disable_timing -from C -to Y [get_cells u_latch_g]
# EN_FAR is timed at the latch gate's and PRE_N's input (below), not through
# them: its rise comes while CLK already holds both, and its fall, the
# handshake's release, opens them after CLK's fall (ordered by the loop; the
# march's order rows check it).
set_disable_timing -from B -to Y [get_cells u_latch_g]
set_disable_timing -from B -to X [get_cells u_pre_n]

# Clock gates, checked as data checks: the timer infers no check where a
# gate drives only a port, and checks an inferred gate's hold a cycle early.
set_disable_inferred_clock_gating [get_cells {u_latch_g u_latch_gd}]
# The data checks below are zero-cycle by default; each is moved onto the
# edge it guards: set-up to the edge after the enable's launch, hold to the
# edge that launches it.
# RWL_EN, WWL_EN = CLK & enable, LAT_EN = CLK & me_rd & en_far_d: the
# enable (me_rd for LAT_EN) is stable while CLK is high (set-up at CLK's
# rise, hold to its fall).
foreach gate {u_rwl_en u_wwl_en u_lat_en} {
  set_data_check -rise_from [get_pins $gate/A] -to [get_pins $gate/B] -setup 0
  set_data_check -fall_from [get_pins $gate/A] -to [get_pins $gate/B] -hold 0
  set_multicycle_path -setup 1 -through [get_pins $gate/B]
  set_multicycle_path -hold -1 -through [get_pins $gate/B]
}
# LAT_EN's late opening: en_far_d, EN_FAR through the delay cell u_far_dly,
# rises inside CLK's high phase (after its rise: hold; before its fall:
# set-up), so that LAT_EN opens at en_far_d and closes at CLK's fall; it
# falls inside the low phase (after CLK's fall: hold, so that it never
# closes the latch early; before the next rise: set-up, so that the next
# read waits for EN_FAR again).
set_data_check -rise_from [get_pins u_lat_en/A] -rise_to [get_pins u_lat_en/C] -hold 0
set_data_check -fall_from [get_pins u_lat_en/A] -rise_to [get_pins u_lat_en/C] -setup 0
set_data_check -fall_from [get_pins u_lat_en/A] -fall_to [get_pins u_lat_en/C] -hold 0
set_data_check -rise_from [get_pins u_lat_en/A] -fall_to [get_pins u_lat_en/C] -setup 0
set_multicycle_path -setup 1 -through [get_pins u_lat_en/C]
set_multicycle_path -hold -1 -through [get_pins u_lat_en/C]
# The kit clock gates u_rst_cg (on CLK) and u_ken_cg (on clk_n = !CLK) are
# timed by their own Liberty gating checks, set-up and hold of GATE at the
# rise of their CLK pin: u_rst_cg's at CLK's rise, u_ken_cg's at CLK's fall
# through the inverter, so that KEN_N's and the run counter's registers take
# a clock at CLK's fall only. No exception on either.
# Data latches' gate = latch_g & WE: WE holds until the latch gate falls
# (its stated hold). No set-up check: WE may move up to its set-up time, in
# the gate's open phase, and then only opens the data latches late (they
# close at CLK's rise, where DIN's set-up is checked) or closes them early
# ahead of a read.
set_data_check -fall_from [get_pins u_latch_gd/A] -to [get_pins u_latch_gd/B] -hold 0
set_multicycle_path -hold -1 -through [get_pins u_latch_gd/B]
# Latch gate = !(CLK | EN_FAR | LAT_EN), PRE_N = CLK | EN_FAR | LAT_EN: EN_FAR
# rises only while CLK is high (after its rise, before its fall). Its fall
# is left free: it opens the latch gate and PRE_N in CLK's low phase by
# design (the handshake; order rows of the march).
foreach gate {u_latch_g u_pre_n} {
  set_data_check -rise_from [get_pins $gate/A] -rise_to [get_pins $gate/B] -hold 0
  set_data_check -fall_from [get_pins $gate/A] -rise_to [get_pins $gate/B] -setup 0
  set_multicycle_path -setup 1 -through [get_pins $gate/B]
  set_multicycle_path -hold -1 -through [get_pins $gate/B]
}
