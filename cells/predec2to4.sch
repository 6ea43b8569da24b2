v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predec2to4: static 2-to-4 predecoder, Yk high when A1A0 = k. Two inverters for the complements, then Yk = NOR of the} 0 -720 0 0 0.3 0.3 {}
T {complements of its code: Y0 = !(A0 | A1), Y1 = !(A0B | A1), Y2 = !(A0 | A1B), Y3 = !(A0B | A1B). Each Yk drives 4 row drivers} 0 -690 0 0 0.2 0.2 {}
T {(8 NAND3 inputs, 1.6 um of gate each) + 40 um x 0.2 fF/um, about 30 fF. Not on the clock path: the address settles in the low phase,} 0 -670 0 0 0.2 0.2 {}
T {after the latches open (about 8 ns at 50 MHz), so the devices are small to keep A_L's load and the energy low. Pin labels on every terminal.} 0 -650 0 0 0.2 0.2 {}
T {MPI0-1, MNI0-1: complement inverters, each
drives 2 NOR inputs (about 3 fF); 2:1.} 60 -600 0 0 0.2 0.2 {}
T {MPkA, MPkB: series pull-ups, 1.2 um each (2x for the stack,
then 1.5x for PMOS): Yk rises into 30 fF in about 0.3 ns at ss, hot (estimate).
MNkA, MNkB: 0.4 um, one alone pulls Yk down as fast.} 600 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=MPI0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -500 0 0 {name=l2 lab=A0}
C {lab_pin.sym} 120 -470 0 1 {name=l3 lab=A0B}
C {lab_pin.sym} 120 -500 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -350 0 0 {name=MNI0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -380 0 1 {name=l5 lab=A0B}
C {lab_pin.sym} 80 -350 0 0 {name=l6 lab=A0}
C {lab_pin.sym} 120 -320 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -350 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MPI1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -500 0 0 {name=l10 lab=A1}
C {lab_pin.sym} 320 -470 0 1 {name=l11 lab=A1B}
C {lab_pin.sym} 320 -500 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -350 0 0 {name=MNI1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 1 {name=l13 lab=A1B}
C {lab_pin.sym} 280 -350 0 0 {name=l14 lab=A1}
C {lab_pin.sym} 320 -320 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -350 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MP0A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -500 0 0 {name=l18 lab=A1}
C {lab_pin.sym} 620 -470 0 1 {name=l19 lab=S0}
C {lab_pin.sym} 620 -500 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP0B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l21 lab=S0}
C {lab_pin.sym} 580 -400 0 0 {name=l22 lab=A0}
C {lab_pin.sym} 620 -370 0 1 {name=l23 lab=Y0}
C {lab_pin.sym} 620 -400 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MN0A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l25 lab=Y0}
C {lab_pin.sym} 580 -250 0 0 {name=l26 lab=A0}
C {lab_pin.sym} 620 -220 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 -250 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=MN0B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l29 lab=Y0}
C {lab_pin.sym} 780 -250 0 0 {name=l30 lab=A1}
C {lab_pin.sym} 820 -220 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 -250 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MP1A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 980 -500 0 0 {name=l34 lab=A1}
C {lab_pin.sym} 1020 -470 0 1 {name=l35 lab=S1}
C {lab_pin.sym} 1020 -500 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MP1B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l37 lab=S1}
C {lab_pin.sym} 980 -400 0 0 {name=l38 lab=A0B}
C {lab_pin.sym} 1020 -370 0 1 {name=l39 lab=Y1}
C {lab_pin.sym} 1020 -400 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=MN1A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l41 lab=Y1}
C {lab_pin.sym} 980 -250 0 0 {name=l42 lab=A0B}
C {lab_pin.sym} 1020 -220 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 -250 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -250 0 0 {name=MN1B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l45 lab=Y1}
C {lab_pin.sym} 1180 -250 0 0 {name=l46 lab=A1}
C {lab_pin.sym} 1220 -220 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 -250 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=MP2A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1380 -500 0 0 {name=l50 lab=A1B}
C {lab_pin.sym} 1420 -470 0 1 {name=l51 lab=S2}
C {lab_pin.sym} 1420 -500 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MP2B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l53 lab=S2}
C {lab_pin.sym} 1380 -400 0 0 {name=l54 lab=A0}
C {lab_pin.sym} 1420 -370 0 1 {name=l55 lab=Y2}
C {lab_pin.sym} 1420 -400 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -250 0 0 {name=MN2A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 1 {name=l57 lab=Y2}
C {lab_pin.sym} 1380 -250 0 0 {name=l58 lab=A0}
C {lab_pin.sym} 1420 -220 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 -250 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -250 0 0 {name=MN2B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 1 {name=l61 lab=Y2}
C {lab_pin.sym} 1580 -250 0 0 {name=l62 lab=A1B}
C {lab_pin.sym} 1620 -220 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 -250 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=MP3A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1780 -500 0 0 {name=l66 lab=A1B}
C {lab_pin.sym} 1820 -470 0 1 {name=l67 lab=S3}
C {lab_pin.sym} 1820 -500 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MP3B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l69 lab=S3}
C {lab_pin.sym} 1780 -400 0 0 {name=l70 lab=A0B}
C {lab_pin.sym} 1820 -370 0 1 {name=l71 lab=Y3}
C {lab_pin.sym} 1820 -400 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=MN3A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 1 {name=l73 lab=Y3}
C {lab_pin.sym} 1780 -250 0 0 {name=l74 lab=A0B}
C {lab_pin.sym} 1820 -220 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 -250 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -250 0 0 {name=MN3B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 1 {name=l77 lab=Y3}
C {lab_pin.sym} 1980 -250 0 0 {name=l78 lab=A1B}
C {lab_pin.sym} 2020 -220 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2020 -250 0 1 {name=l80 lab=VSS}
C {iopin.sym} -200 -500 0 0 {name=p1 lab=A0}
C {iopin.sym} -200 -470 0 0 {name=p2 lab=A1}
C {iopin.sym} -200 -440 0 0 {name=p3 lab=Y0}
C {iopin.sym} -200 -410 0 0 {name=p4 lab=Y1}
C {iopin.sym} -200 -380 0 0 {name=p5 lab=Y2}
C {iopin.sym} -200 -350 0 0 {name=p6 lab=Y3}
C {iopin.sym} -200 -320 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -290 0 0 {name=p8 lab=VSS}
