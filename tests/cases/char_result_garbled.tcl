# Written by char/characterise.tcl; do not edit.
cell UNSTAK_NAND8_STK_X1
max_capacitance 0.2554 extra
