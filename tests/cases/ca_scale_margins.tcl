# Written by char/ca_scale.tcl; do not edit.
design schematic
corner typ_1p20V_25C
points {0.05 0.2 0.38 0.5 0.7 1.0 1.5 2.0 4.0}
source {build/sch/UNSTAK_NAND8_CA_X1.spice {2026-12-21 07:25}}
enable 2.346414e-09
commit 0123abc
version ngspice-45
wall 252.4
core 250.9
point 0.05 0.0035 -0.0057
point 0.2 0.0121 -0.0163
point 0.38 0.01693355 -0.0208788
point 0.5 0.0178 -0.0205
point 0.7 0.0193 -0.0198
point 1 0.0205664 -0.0190429
point 1.5 0.0214 -0.0183
point 2 0.0219 -0.0179
point 4 0.0226 -0.0172
