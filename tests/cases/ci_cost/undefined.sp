* an instance of a subcircuit that nothing defines
.include ../../../../cells.spice
xu a y vdd 0 nosuch
.end
