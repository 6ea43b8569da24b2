** a bitcell8t netlist as xschem writes it (test input of tests/test_openloop.py)
.subckt bitcell8t WBL WBLB WWL RWL LBL VDD VSS
*.PININFO WBL:B WBLB:B WWL:B RWL:B LBL:B VDD:B VSS:B
XMPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 m=1
XMPD1 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 m=1
XMPD2 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPG1 WBL WWL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPG2 WBLB WWL QB VSS sg13_lv_nmos
+ w=0.15u l=0.13u ng=1 m=1
XMRA LBL RWL RN VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMRD RN Q VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1 as=0.095p ad=0.095p ps=1.38u pd=1.38u
.ends
