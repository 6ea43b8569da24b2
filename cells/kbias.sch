v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kbias: the keepers' bias line VBP for the whole macro. A long NMOS sets the reference current into the diode MPD,} 0 -560 0 0 0.3 0.3 {}
T {which every leg's limiter mirrors from the shared gate. Sized code by code with the legs (DR-25, doc/keeper-sweep.md).} 0 -525 0 0 0.3 0.3 {}
T {MNR: 0.15/40 um, gate on VDD: an NMOS reference,
so the keepers follow the read stacks' NMOS over
process (125 C: 0.59 uA at ff, 1.32 V;
0.29 uA at ss, 1.08 V).
At most 1 uA at ff, 1.32 V, 125 C (DR-23);
1.03 uA at ff, 1.32 V, -40 C.} 160 -120 0 0 0.2 0.2 {}
T {MPD: 2.4/1.5 um diode (3.6 um2, DR-22):
VDD - VBP 0.30 V at ff, 125 C;
0.48 V at ss, 1.08 V, -40 C.} 660 -320 0 0 0.2 0.2 {}
T {MPC: 40/40 um: 16 LBLs falling at once move VBP
by 4.0 mV (the legs' channel charge; 160 mV at 2/2 um).
It slows power-up: VBP within 1 mV about 10 us after VDD.
Drawn as two 20/40 um fingers: the kit's generator
draws no single device over 29 um wide.} 1160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MNR l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=VBP}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPD l=1.5u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 620 -270 0 1 {name=l7 lab=VBP}
C {lab_pin.sym} 620 -300 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MPC l=40u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1080 -300 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 1120 -270 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1120 -300 0 1 {name=l12 lab=VDD}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VBP}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VSS}
