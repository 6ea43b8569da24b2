v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {en_driver: non-inverting two-stage buffer for the macro's long enable lines (OUT = IN).} 0 -520 0 0 0.3 0.3 {}
T {Sized for the largest line, PRE_N at the macro top: 16 columns x (two LBL precharge PMOS 0.3 um, two GBL pull-down footers 2 um,} 0 -490 0 0 0.2 0.2 {}
T {one GBL precharge PMOS 0.5 um, 1.6 fF of periphery-row wire) + 51 um x 0.2 fF/um, about 150 fF (300 fF before the wires followed the} 0 -470 0 0 0.2 0.2 {}
T {periphery rows). The same cell drives RWL_EN, WWL_EN (17 NAND3 inputs + 45 um, about 50 fF), LAT_EN, WEN and KEN_N1..3 (under 60 fF).} 0 -450 0 0 0.2 0.2 {}
T {MP1, MN1: first stage, 2:1 for equal edges (PMOS about 0.55x NMOS current);
input about 5 fF, light for one kit and2_1 or or3_1 output.} 160 -330 0 0 0.2 0.2 {}
T {MP2, MN2: output stage, 4x the first (stage effort about 4, then about 16 into the 300 fF first estimated; kept, with margin for the 64-row bank);
MP2 8 um in 4 fingers: about 0.2 ns into 300 fF at ss, 1.08 V, 125 C (hand estimate).} 460 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=MID}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 120 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 420 -170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l16 lab=VSS}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VSS}
