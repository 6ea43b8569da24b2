v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lbl_periph: local-bitline end of one 8-cell LBL. Precharge, keeper legs A-D (thermometer code: A always, B, C, D with KEN_N1..3 low),} 0 -560 0 0 0.3 0.3 {}
T {high-skew static inverter LBL -> LBLN, and the GBL pull-down. Pin labels stand on every device terminal; nets join by name.} 0 -525 0 0 0.3 0.3 {}
T {Each leg, VDD to LBL: ML (limiter, gate on kbias's VBP, sets the leg's current), ME (enable), MK (keeper, gated by LBLN). The limiter sits on the supply side:} 0 -480 0 0 0.2 0.2 {}
T {a 63 um channel on LBL and LBLN (as MK) put its channel charge on both: LBLN 50 % came 2.1 ns after RWL at ss, 1.08 V, 125 C; with the length on the supply side, 0.4 ns.} 0 -460 0 0 0.2 0.2 {}
T {Sized by whole code with kbias (DR-25, doc/keeper-sweep.md), ff, 1.32 V: codes 3 (125 C) and 2 (90 C) hold about 153 mV. A and B are the envelope's weakest, D its strongest: codes 1 and 0 hold more.} 0 -440 0 0 0.2 0.2 {}
T {MLA: 0.15/2.5 um, the envelope's weakest
(0.375 um2): code 0 as near 150 mV at 5 C
as a ratio of about 9 to D allows.} 160 -320 0 0 0.2 0.2 {}
T {MEA: enable tied on (gate VSS),
as B-D for one leg shape.} 160 -220 0 0 0.2 0.2 {}
T {MKA: 0.15/2 um: small gate charge on
LBL and LBLN, long enough to keep A1's
charge off LBL during a read.} 160 -120 0 0 0.2 0.2 {}
T {MLB: 0.15/2.5 um, as MLA (code 1).} 660 -320 0 0 0.2 0.2 {}
T {MEB: minimum; gate KEN_N1
(on for code >= 1).} 660 -220 0 0 0.2 0.2 {}
T {MKB: 0.15/2 um, as MKA.} 660 -120 0 0 0.2 0.2 {}
T {MLC: 0.25/1.4 um: code 2 (A-C) holds
150 mV at 90 C; the least gate area
(0.35 um2) for it: less charge on VBP.} 1160 -320 0 0 0.2 0.2 {}
T {MEC: minimum; gate KEN_N2
(on for code >= 2).} 1160 -220 0 0 0.2 0.2 {}
T {MKC: 0.15/2 um, as MKA.} 1160 -120 0 0 0.2 0.2 {}
T {MLD: 0.5/0.6 um, the envelope's strongest
(0.30 um2): code 3 (A-D) holds 150 mV at
125 C; D carries about 2/3 of it.} 1660 -320 0 0 0.2 0.2 {}
T {MED: minimum; gate KEN_N3
(on for code 3).} 1660 -220 0 0 0.2 0.2 {}
T {MKD: 0.15/2 um, as MKA.} 1660 -120 0 0 0.2 0.2 {}
T {MPRE: 0.3 um: LBL (about 15 fF)
to VDD in well under 1 ns at ss.} 2160 -320 0 0 0.2 0.2 {}
T {MPI 2 um over MNI 0.15/1 um: high trip
(about 0.85 to 0.95 V at ff, 1.32 V) for
speed and shorter legs (DR-10); MPI drives
LBLN and the pull-down fast.} 2160 -120 0 0 0.2 0.2 {}
T {MNI: 0.15/1 um, weak on purpose
(sets the trip); LBLN falls in precharge.} 2160 -20 0 0 0.2 0.2 {}
T {MNPD: 2 um over the footer MNF: one read's pull-down
of a 60 fF GBL (DR-9) against the GBL keeper.} 2660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MLA l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=A1}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MEA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=A1}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 120 -170 0 1 {name=l7 lab=A2}
C {lab_pin.sym} 120 -200 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MKA l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l9 lab=A2}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=LBLN}
C {lab_pin.sym} 120 -70 0 1 {name=l11 lab=LBL}
C {lab_pin.sym} 120 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MLB l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 620 -270 0 1 {name=l15 lab=B1}
C {lab_pin.sym} 620 -300 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MEB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=B1}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=KEN_N1}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=B2}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MKB l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=B2}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=LBLN}
C {lab_pin.sym} 620 -70 0 1 {name=l23 lab=LBL}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MLC l=1.4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1080 -300 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 1120 -270 0 1 {name=l27 lab=C1}
C {lab_pin.sym} 1120 -300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MEC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l29 lab=C1}
C {lab_pin.sym} 1080 -200 0 0 {name=l30 lab=KEN_N2}
C {lab_pin.sym} 1120 -170 0 1 {name=l31 lab=C2}
C {lab_pin.sym} 1120 -200 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MKC l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l33 lab=C2}
C {lab_pin.sym} 1080 -100 0 0 {name=l34 lab=LBLN}
C {lab_pin.sym} 1120 -70 0 1 {name=l35 lab=LBL}
C {lab_pin.sym} 1120 -100 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MLD l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1620 -270 0 1 {name=l39 lab=D1}
C {lab_pin.sym} 1620 -300 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MED l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l41 lab=D1}
C {lab_pin.sym} 1580 -200 0 0 {name=l42 lab=KEN_N3}
C {lab_pin.sym} 1620 -170 0 1 {name=l43 lab=D2}
C {lab_pin.sym} 1620 -200 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MKD l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l45 lab=D2}
C {lab_pin.sym} 1580 -100 0 0 {name=l46 lab=LBLN}
C {lab_pin.sym} 1620 -70 0 1 {name=l47 lab=LBL}
C {lab_pin.sym} 1620 -100 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MPRE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l50 lab=PRE_N}
C {lab_pin.sym} 2120 -270 0 1 {name=l51 lab=LBL}
C {lab_pin.sym} 2120 -300 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MPI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2080 -100 0 0 {name=l54 lab=LBL}
C {lab_pin.sym} 2120 -70 0 1 {name=l55 lab=LBLN}
C {lab_pin.sym} 2120 -100 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNI l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l57 lab=LBLN}
C {lab_pin.sym} 2080 0 0 0 {name=l58 lab=LBL}
C {lab_pin.sym} 2120 30 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MNPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l61 lab=GBL}
C {lab_pin.sym} 2580 0 0 0 {name=l62 lab=LBLN}
C {lab_pin.sym} 2620 30 0 1 {name=l63 lab=FT}
C {lab_pin.sym} 2620 0 0 1 {name=l64 lab=VSS}
T {MNF: 2 um footer gated by PRE_N: off while precharging, so the GBL
precharge never fights a pull-down whose LBLN (through the weak MNI)
is still falling; that fight cost about 60 fC a discharged column.} 2660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=MNF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l65 lab=FT}
C {lab_pin.sym} 2580 100 0 0 {name=l66 lab=PRE_N}
C {lab_pin.sym} 2620 130 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2620 100 0 1 {name=l68 lab=VSS}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=LBL}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=PRE_N}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=KEN_N1}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=KEN_N2}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=KEN_N3}
C {iopin.sym} -200 -150 0 0 {name=p10 lab=VBP}
C {iopin.sym} -200 -135 0 0 {name=p6 lab=LBLN}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=GBL}
C {iopin.sym} -200 -90 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p9 lab=VSS}
