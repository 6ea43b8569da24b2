* an include that is not there
.include ../../../../no_such_file.spice
.end
