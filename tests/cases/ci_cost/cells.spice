* inverter: 2 MOS; nand2: 4 MOS; block: 3 inverters and a nand2 (10 MOS)
.subckt inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
.subckt nand2 A B Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN1 Y A n1 VSS sg13_lv_nmos w=0.3u
+ l=0.13u
XN2 n1 B VSS VSS sg13_lv_nmos w=0.3u l={0.1u + 0.03u}
.ends
.subckt block A B Y VDD VSS
x1 A a1 VDD VSS inv
x2 a1 a2 VDD VSS inv
x3 a2 a3 VDD VSS inv
x4 a3 B Y VDD VSS nand2
xc Y VSS cparasitic c=2f
.ends
