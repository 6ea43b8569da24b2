v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gbl_out: global-bitline end of one column. GBL precharge, small fixed GBL keeper, high-skew GBL inverter (GBLN = not GBL),} 0 -560 0 0 0.3 0.3 {}
T {non-inverting output latch (transparent while LAT_EN is high; LAT_ENB made here) and the DOUT driver. DOUT = GBLN = Q.} 0 -525 0 0 0.3 0.3 {}
T {Sized for a 60 fF GBL (the later 64-row bank, DR-9) and DOUT into 20 fF plus one kit flip-flop input. Pin labels stand on every terminal.} 0 -490 0 0 0.2 0.2 {}
T {MPRE: 0.5 um: 60 fF back to VDD
in about 1 ns at ss, in the low phase.} 160 -320 0 0 0.2 0.2 {}
T {MKG: 0.15/1 um, gated by GBLN: holds GBL
against eight idle pull-downs' leakage; long,
so a read's MNPD overrides it easily.} 160 -120 0 0 0.2 0.2 {}
T {MPG 1 um over MNG 0.3 um: trip above VDD/2,
so a falling GBL is seen early; GBLN rises
only in a read, falls in precharge.} 660 -320 0 0 0.2 0.2 {}
T {MNG: 0.3 um (see MPG).} 660 -120 0 0 0.2 0.2 {}
T {MNT, MPT: 0.3 um pass gate into X while
LAT_EN is high; overrides the off feedback.} 1160 -320 0 0 0.2 0.2 {}
T {MPT: 0.3 um (see MNT).} 1160 -120 0 0 0.2 0.2 {}
T {MPX 0.6 um, MNX 0.3 um: X -> XB,
drives the DOUT driver and feedback.} 1660 -320 0 0 0.2 0.2 {}
T {MNX: 0.3 um (see MPX).} 1660 -120 0 0 0.2 0.2 {}
T {MPF1, MPF2, MNF2, MNF1: minimum clocked
feedback XB -> X, on only while LAT_EN is low
(no fight with the pass gate).} 2160 -320 0 0 0.2 0.2 {}
T {MPL 0.3 um, MNL 0.15 um: LAT_ENB
for the pass gate and the feedback.} 2660 -320 0 0 0.2 0.2 {}
T {MPO 1 um, MNO 0.5 um: DOUT = not XB into
20 fF plus a flip-flop D input; GBL to DOUT
took 0.38 ns in bank60 at ss_hot.} 3160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MPRE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=GBL}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MKG l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=GBLN}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=GBL}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=GBL}
C {lab_pin.sym} 620 -270 0 1 {name=l11 lab=GBLN}
C {lab_pin.sym} 620 -300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MNG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l13 lab=GBLN}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=GBL}
C {lab_pin.sym} 620 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MNT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l17 lab=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l18 lab=LAT_EN}
C {lab_pin.sym} 1120 -270 0 1 {name=l19 lab=GBLN}
C {lab_pin.sym} 1120 -300 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MPT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l21 lab=GBLN}
C {lab_pin.sym} 1080 -100 0 0 {name=l22 lab=LAT_ENB}
C {lab_pin.sym} 1120 -70 0 1 {name=l23 lab=X}
C {lab_pin.sym} 1120 -100 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MPX l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l26 lab=X}
C {lab_pin.sym} 1620 -270 0 1 {name=l27 lab=XB}
C {lab_pin.sym} 1620 -300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MNX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l29 lab=XB}
C {lab_pin.sym} 1580 -100 0 0 {name=l30 lab=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1620 -100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MPF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 2120 -270 0 1 {name=l35 lab=F1}
C {lab_pin.sym} 2120 -300 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MPF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l37 lab=F1}
C {lab_pin.sym} 2080 -200 0 0 {name=l38 lab=LAT_EN}
C {lab_pin.sym} 2120 -170 0 1 {name=l39 lab=X}
C {lab_pin.sym} 2120 -200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MNF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l41 lab=X}
C {lab_pin.sym} 2080 -100 0 0 {name=l42 lab=LAT_ENB}
C {lab_pin.sym} 2120 -70 0 1 {name=l43 lab=F2}
C {lab_pin.sym} 2120 -100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l45 lab=F2}
C {lab_pin.sym} 2080 0 0 0 {name=l46 lab=XB}
C {lab_pin.sym} 2120 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=MPL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2580 -300 0 0 {name=l50 lab=LAT_EN}
C {lab_pin.sym} 2620 -270 0 1 {name=l51 lab=LAT_ENB}
C {lab_pin.sym} 2620 -300 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -100 0 0 {name=MNL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l53 lab=LAT_ENB}
C {lab_pin.sym} 2580 -100 0 0 {name=l54 lab=LAT_EN}
C {lab_pin.sym} 2620 -70 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2620 -100 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -300 0 0 {name=MPO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -330 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 3080 -300 0 0 {name=l58 lab=XB}
C {lab_pin.sym} 3120 -270 0 1 {name=l59 lab=DOUT}
C {lab_pin.sym} 3120 -300 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -100 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -130 0 1 {name=l61 lab=DOUT}
C {lab_pin.sym} 3080 -100 0 0 {name=l62 lab=XB}
C {lab_pin.sym} 3120 -70 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 3120 -100 0 1 {name=l64 lab=VSS}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=GBL}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=PRE_N}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=LAT_EN}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=DOUT}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VSS}
