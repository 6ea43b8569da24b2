# xschem start-up for this project: the kit's symbols and the stock devices.
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
