v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell8t: 6T write core plus a two-NMOS read stack gated by Q (a stored 1 conducts: DOUT = Q).} 0 -480 0 0 0.3 0.3 {}
T {Pin labels stand on every device terminal; nets join by name.} 0 -450 0 0 0.2 0.2 {}
T {Leakage at ff, 1.32 V, 125 C sets the core: an off lv NMOS leaks least at W=0.20u, L=0.13u
(narrow and reverse-short-channel effects: longer L leaks more), a PMOS less with longer L.} 0 -420 0 0 0.2 0.2 {}
T {MPU: W=0.15u (kit minimum), L=0.30u: a third of the L=0.13u leakage, and far weaker than
MPG so that a write wins (write margin); the larger gate also lowers its mismatch.} 180 -330 0 0 0.2 0.2 {}
T {MPD: W=0.20u L=0.13u, the least-leaking NMOS; with MPU it switches near mid-supply
for the hold SNM (read is decoupled, so no cell ratio is needed for read stability).} 180 -230 0 0 0.2 0.2 {}
T {MPG: W=0.20u L=0.13u, the least-leaking NMOS and stronger than MPU: a write at ss,
-40 C takes a fraction of the 1.5 ns limit. Q and QB diffusions shared with MPD (as/ad, ps/pd).} 180 -130 0 0 0.2 0.2 {}
T {MRD, MRA: read stack W=0.50u L=0.13u, sized with the keeper legs for access and UGDN.} 180 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MPU1 l=0.30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MPD1 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.038p ps=1.08u pd=0.58u}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=Q}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 120 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MPU2 l=0.30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 520 -270 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 520 -300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MPD2 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.038p ps=1.08u pd=0.58u}
C {lab_pin.sym} 520 -230 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 480 -200 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 520 -170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 -200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MPG1 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.038p ad=0.068p ps=0.58u pd=1.08u}
C {lab_pin.sym} 120 -130 0 1 {name=l17 lab=WBL}
C {lab_pin.sym} 80 -100 0 0 {name=l18 lab=WWL}
C {lab_pin.sym} 120 -70 0 1 {name=l19 lab=Q}
C {lab_pin.sym} 120 -100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MPG2 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.038p ad=0.068p ps=0.58u pd=1.08u}
C {lab_pin.sym} 520 -130 0 1 {name=l21 lab=WBLB}
C {lab_pin.sym} 480 -100 0 0 {name=l22 lab=WWL}
C {lab_pin.sym} 520 -70 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 520 -100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=MRA l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l25 lab=LBL}
C {lab_pin.sym} 80 40 0 0 {name=l26 lab=RWL}
C {lab_pin.sym} 120 70 0 1 {name=l27 lab=RN}
C {lab_pin.sym} 120 40 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 140 0 0 {name=MRD l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 110 0 1 {name=l29 lab=RN}
C {lab_pin.sym} 80 140 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 120 170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 120 140 0 1 {name=l32 lab=VSS}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=WBL}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=WBLB}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=WWL}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=RWL}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=LBL}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VSS}
