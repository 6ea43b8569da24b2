* A stand-in for the kit's model library: the names it defines are leaves.
.lib mos_tt
.include kit_mos.lib
.endl mos_tt
