v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row_driver: RWL = PA & PB & RWL_EN, WWL = PA & PB & WWL_EN; each a NAND3 and an inverting wordline driver.} 0 -720 0 0 0.3 0.3 {}
T {Loads: RWL 16 read-access gates (MRA 0.50u/0.13u) + 64 um x 0.2 fF/um = about 26 fF; WWL 32 write-access gates} 0 -690 0 0 0.2 0.2 {}
T {(MPG 0.20u/0.13u) + 12.8 fF = about 24 fF. Budget at ss, 1.08 V, 125 C: NAND3 + driver about 0.5 ns. Pin labels stand on every terminal.} 0 -670 0 0 0.2 0.2 {}
T {MPR1-3, MPW1-3: NAND3 pull-ups, one on alone lifts
the driver's 6 fF gate; 0.6 um keeps the 17-row
enable line light (1.6 um of gate per input).} 560 -560 0 0 0.2 0.2 {}
T {MNR3, MNW3: enable input at the top of the stack (the late input,
next to the output): PA and PB have settled and the nodes below
are already discharged when the enable rises.} 160 -380 0 0 0.2 0.2 {}
T {MNR1-2, MNW1-2: 1.0 um each, the 3-high stack pulls the
driver gate down in about 0.1 ns at ss, 1.08 V, 125 C (estimate).} 160 -180 0 0 0.2 0.2 {}
T {MPRD, MNRD / MPWD, MNWD: wordline drivers, 2:1 for equal edges;
2.4 um PMOS (2 fingers) raises 26 fF in about 0.15 ns at ss, hot (estimate);
1.2 um NMOS closes it as fast (the handshake waits on the fall).} 860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=MPR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -500 0 0 {name=l2 lab=PA}
C {lab_pin.sym} 120 -470 0 1 {name=l3 lab=RWLB}
C {lab_pin.sym} 120 -500 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MPR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 320 -470 0 1 {name=l7 lab=RWLB}
C {lab_pin.sym} 320 -500 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=MPR3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -500 0 0 {name=l10 lab=RWL_EN}
C {lab_pin.sym} 520 -470 0 1 {name=l11 lab=RWLB}
C {lab_pin.sym} 520 -500 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -350 0 0 {name=MNR3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -380 0 1 {name=l13 lab=RWLB}
C {lab_pin.sym} 80 -350 0 0 {name=l14 lab=RWL_EN}
C {lab_pin.sym} 120 -320 0 1 {name=l15 lab=RS2}
C {lab_pin.sym} 120 -350 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -250 0 0 {name=MNR1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l17 lab=RS2}
C {lab_pin.sym} 80 -250 0 0 {name=l18 lab=PA}
C {lab_pin.sym} 120 -220 0 1 {name=l19 lab=RS1}
C {lab_pin.sym} 120 -250 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=MNR2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l21 lab=RS1}
C {lab_pin.sym} 80 -150 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 120 -120 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 120 -150 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=MPRD l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 -500 0 0 {name=l26 lab=RWLB}
C {lab_pin.sym} 820 -470 0 1 {name=l27 lab=RWL}
C {lab_pin.sym} 820 -500 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -350 0 0 {name=MNRD l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -380 0 1 {name=l29 lab=RWL}
C {lab_pin.sym} 780 -350 0 0 {name=l30 lab=RWLB}
C {lab_pin.sym} 820 -320 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 -350 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=MPW1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1280 -500 0 0 {name=l34 lab=PA}
C {lab_pin.sym} 1320 -470 0 1 {name=l35 lab=WWLB}
C {lab_pin.sym} 1320 -500 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=MPW2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1480 -500 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 1520 -470 0 1 {name=l39 lab=WWLB}
C {lab_pin.sym} 1520 -500 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=MPW3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1680 -500 0 0 {name=l42 lab=WWL_EN}
C {lab_pin.sym} 1720 -470 0 1 {name=l43 lab=WWLB}
C {lab_pin.sym} 1720 -500 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -350 0 0 {name=MNW3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -380 0 1 {name=l45 lab=WWLB}
C {lab_pin.sym} 1280 -350 0 0 {name=l46 lab=WWL_EN}
C {lab_pin.sym} 1320 -320 0 1 {name=l47 lab=WS2}
C {lab_pin.sym} 1320 -350 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -250 0 0 {name=MNW1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 1 {name=l49 lab=WS2}
C {lab_pin.sym} 1280 -250 0 0 {name=l50 lab=PA}
C {lab_pin.sym} 1320 -220 0 1 {name=l51 lab=WS1}
C {lab_pin.sym} 1320 -250 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=MNW2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l53 lab=WS1}
C {lab_pin.sym} 1280 -150 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 1320 -120 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 -150 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=MPWD l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1980 -500 0 0 {name=l58 lab=WWLB}
C {lab_pin.sym} 2020 -470 0 1 {name=l59 lab=WWL}
C {lab_pin.sym} 2020 -500 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -350 0 0 {name=MNWD l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -380 0 1 {name=l61 lab=WWL}
C {lab_pin.sym} 1980 -350 0 0 {name=l62 lab=WWLB}
C {lab_pin.sym} 2020 -320 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2020 -350 0 1 {name=l64 lab=VSS}
C {iopin.sym} -200 -500 0 0 {name=p1 lab=PA}
C {iopin.sym} -200 -470 0 0 {name=p2 lab=PB}
C {iopin.sym} -200 -440 0 0 {name=p3 lab=RWL_EN}
C {iopin.sym} -200 -410 0 0 {name=p4 lab=WWL_EN}
C {iopin.sym} -200 -380 0 0 {name=p5 lab=RWL}
C {iopin.sym} -200 -350 0 0 {name=p6 lab=WWL}
C {iopin.sym} -200 -320 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -290 0 0 {name=p8 lab=VSS}
