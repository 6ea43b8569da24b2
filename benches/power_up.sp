* power_up: the keepers' bias line from a VDD ramp, and the legs' current settling (DR-23)
* VDD rises from 0 to {vdd} in 1 us (from 0.1 us) through 10 ohm of supply
* grid and pad into the macro's kbias, loaded as in the macro: two lbl_periph
* here and 30 idle ones' limiters and the VBP wire (mk/vbp_load.mk). Each
* periphery's LBL is held at VDD/2 (the keeper's operating point in a noise
* event) through a meter, LBLN low (the keeper on), PRE_N and GBL at VDD:
* xpa has code 0 (leg A alone), xpd code 3 (all four legs). meas/power_up.py
* reads power_up.txt and prints t_bias_settle_ns: from VDD's rise through 90 %
* to the later of the two currents' last exit from 5 % of its final value.
.include $ROOT/build/bench/vbp_load.spice
* t_end: the post refuses a current still moving in the record's last tenth;
* with MPC 40/40 um the settling takes up to 11.8 us (ss_hot)
.param t0=0.1u tramp=1u t_end=40u rsup=10

vsup vsup 0 pwl(0 0 {t0} 0 {t0 + tramp} {vdd})
rsup vsup vddi {rsup}

xkb vbp vddi 0 kbias
xvbpl vbp vddi vbp_load

* LBL at VDD/2 through its meter (the keeper's current flows into the meter)
ehalf half 0 vddi 0 0.5
vla la half 0
vld ld half 0
vlna lna 0 0
vlnd lnd 0 0
xpa la vddi vddi vddi vddi vbp lna vddi vddi 0 lbl_periph
xpd ld vddi 0 0 0 vbp lnd vddi vddi 0 lbl_periph

.tran 1n {t_end} 0 10n
.control
save v(vddi) v(vbp) i(vla) i(vld)
run
set wr_singlescale
set wr_vecnames
wrdata power_up.txt v(vddi) v(vbp) i(vla) i(vld)
rusage time totiter traniter tranpoints
.endc
.end
