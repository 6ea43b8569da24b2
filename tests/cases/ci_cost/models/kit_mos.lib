.subckt sg13_lv_nmos d g s b w=1u l=1u
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=1u
.ends sg13_lv_pmos
.subckt cparasitic a b c=1f
.ends cparasitic
