# Written by char/ca_scale.tcl; do not edit.
low 0.859
high 1.103 extra
low_open 0
high_open 0
empty 0
