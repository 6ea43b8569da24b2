v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver: WBL = D & WEN, WBLB = !D & WEN (full rails); both low while WEN is low, so reads spend no write-bitline energy.} 0 -560 0 0 0.3 0.3 {}
T {Two inverters (WENB, DB) and two NOR2: WBL = NOR(DB, WENB), WBLB = NOR(D, WENB). 12 devices; 16 drivers in the macro.} 0 -530 0 0 0.2 0.2 {}
T {Load of each output: 16 access drains and 50 um of wire (10 fF), about 13 fF.} 0 -505 0 0 0.2 0.2 {}
T {MPWI/MNWI: WENB inverter, 0.60u/0.30u, drives the two NORs' WENB gates (3 um of gate);
WEN sees 0.9 um of gate per driver, 16 drivers on one enable driver.} 160 -290 0 0 0.2 0.2 {}
T {MPDI/MNDI: DB inverter, 0.40u/0.20u, drives one NOR's DB pair (1.5 um of gate);
D sees 2.1 um of gate, light for the controller latch that drives it.} 160 10 0 0 0.2 0.2 {}
T {NOR pull-ups: two PMOS 1.0u in series (internal node shared, as/ad);
they raise the bitline long before the wordline opens (whole low phase).} 660 -420 0 0 0.2 0.2 {}
T {NOR pull-downs: NMOS 0.50u each, shared output drain; one alone pulls 13 fF to 10 %
well inside the 0.3 ns closing step and holds the written-0 bitline against the cell's charge.} 860 -200 0 0 0.2 0.2 {}
T {NOR of the WBLB side: the same sizes as the WBL side, with D in place of DB.} 660 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MPWI l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l_MPWI_t lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l_MPWI_g lab=WEN}
C {lab_pin.sym} 120 -270 0 1 {name=l_MPWI_b lab=WENB}
C {lab_pin.sym} 120 -300 0 1 {name=l_MPWI_k lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MNWI l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l_MNWI_t lab=WENB}
C {lab_pin.sym} 80 -200 0 0 {name=l_MNWI_g lab=WEN}
C {lab_pin.sym} 120 -170 0 1 {name=l_MNWI_b lab=VSS}
C {lab_pin.sym} 120 -200 0 1 {name=l_MNWI_k lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPDI l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l_MPDI_t lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l_MPDI_g lab=D}
C {lab_pin.sym} 120 30 0 1 {name=l_MPDI_b lab=DB}
C {lab_pin.sym} 120 0 0 1 {name=l_MPDI_k lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MNDI l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l_MNDI_t lab=DB}
C {lab_pin.sym} 80 100 0 0 {name=l_MNDI_g lab=D}
C {lab_pin.sym} 120 130 0 1 {name=l_MNDI_b lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l_MNDI_k lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPB1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.19p ps=2.68u pd=1.38u}
C {lab_pin.sym} 620 -430 0 1 {name=l_MPB1_t lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l_MPB1_g lab=WENB}
C {lab_pin.sym} 620 -370 0 1 {name=l_MPB1_b lab=NB}
C {lab_pin.sym} 620 -400 0 1 {name=l_MPB1_k lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPB2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.34p ps=1.38u pd=2.68u}
C {lab_pin.sym} 620 -330 0 1 {name=l_MPB2_t lab=NB}
C {lab_pin.sym} 580 -300 0 0 {name=l_MPB2_g lab=DB}
C {lab_pin.sym} 620 -270 0 1 {name=l_MPB2_b lab=WBL}
C {lab_pin.sym} 620 -300 0 1 {name=l_MPB2_k lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=MNB1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.095p ps=1.68u pd=0.88u}
C {lab_pin.sym} 620 -210 0 1 {name=l_MNB1_t lab=WBL}
C {lab_pin.sym} 580 -180 0 0 {name=l_MNB1_g lab=DB}
C {lab_pin.sym} 620 -150 0 1 {name=l_MNB1_b lab=VSS}
C {lab_pin.sym} 620 -180 0 1 {name=l_MNB1_k lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=MNB2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.095p ps=1.68u pd=0.88u}
C {lab_pin.sym} 820 -210 0 1 {name=l_MNB2_t lab=WBL}
C {lab_pin.sym} 780 -180 0 0 {name=l_MNB2_g lab=WENB}
C {lab_pin.sym} 820 -150 0 1 {name=l_MNB2_b lab=VSS}
C {lab_pin.sym} 820 -180 0 1 {name=l_MNB2_k lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPC1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.19p ps=2.68u pd=1.38u}
C {lab_pin.sym} 620 -30 0 1 {name=l_MPC1_t lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l_MPC1_g lab=WENB}
C {lab_pin.sym} 620 30 0 1 {name=l_MPC1_b lab=NC}
C {lab_pin.sym} 620 0 0 1 {name=l_MPC1_k lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MPC2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.34p ps=1.38u pd=2.68u}
C {lab_pin.sym} 620 70 0 1 {name=l_MPC2_t lab=NC}
C {lab_pin.sym} 580 100 0 0 {name=l_MPC2_g lab=D}
C {lab_pin.sym} 620 130 0 1 {name=l_MPC2_b lab=WBLB}
C {lab_pin.sym} 620 100 0 1 {name=l_MPC2_k lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MNC1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.095p ps=1.68u pd=0.88u}
C {lab_pin.sym} 620 190 0 1 {name=l_MNC1_t lab=WBLB}
C {lab_pin.sym} 580 220 0 0 {name=l_MNC1_g lab=D}
C {lab_pin.sym} 620 250 0 1 {name=l_MNC1_b lab=VSS}
C {lab_pin.sym} 620 220 0 1 {name=l_MNC1_k lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MNC2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.095p ps=1.68u pd=0.88u}
C {lab_pin.sym} 820 190 0 1 {name=l_MNC2_t lab=WBLB}
C {lab_pin.sym} 780 220 0 0 {name=l_MNC2_g lab=WENB}
C {lab_pin.sym} 820 250 0 1 {name=l_MNC2_b lab=VSS}
C {lab_pin.sym} 820 220 0 1 {name=l_MNC2_k lab=VSS}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=D}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=WEN}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=WBL}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VSS}
