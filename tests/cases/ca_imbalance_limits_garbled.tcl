# Test case: the limits of ca_imbalance_limits.tcl with the point line cut short.
dict set bench source schematic
dict set bench netlist tests/cases/ca_imbalance_flat.spice
dict set bench plan tests/cases/ca_imbalance.plan
dict set bench sigmas tests/cases/ca_imbalance_sigmas.tcl
dict set bench sigma_origin {# Sigmas of the design note}
dict set bench commit 0123abc
dict set bench bracket {1e-18 1e-15}
dict set bench bisections 8
dict set bench version ngspice-45
dict set points typ_1p20V_25C 1.00 {enable 2.34642e-09 e8 0.0205664 e7 -0.0190429 sigma_all_high 0.00621308 sigma_a_low 0.00621308 in_cl_vt_all_high 0.0143533 in_cl_vt_a_low -0.0128298 runs 600 core 2100.0 wall 2110.0
dict set flips typ_1p20V_25C 1.00 VSS cl all_high {1e-16 9.73331e-17}
dict set flips typ_1p20V_25C 1.00 VSS cl a_low {1.5e-16 1.45e-16}
dict set flips typ_1p20V_25C 1.00 VSS cr all_high {1.2e-16 1.168e-16}
dict set flips typ_1p20V_25C 1.00 VSS cr a_low {1.8e-16 1.74e-16}
dict set flips typ_1p20V_25C 1.00 RST cl all_high {2e-17 1.94666e-17}
dict set flips typ_1p20V_25C 1.00 RST cl a_low {3e-17 2.9e-17}
dict set flips typ_1p20V_25C 1.00 RST cr all_high {2.5e-17 2.43333e-17}
dict set flips typ_1p20V_25C 1.00 RST cr a_low {3.75e-17 3.625e-17}
dict set flips typ_1p20V_25C 1.00 EV cl all_high {3e-17 2.91999e-17}
dict set flips typ_1p20V_25C 1.00 EV cl a_low {4.5e-17 4.35e-17}
dict set flips typ_1p20V_25C 1.00 EV cr all_high {3.5e-17 3.40666e-17}
dict set flips typ_1p20V_25C 1.00 EV cr a_low {5.25e-17 5.075e-17}
dict set flips typ_1p20V_25C 1.00 CLKD cl all_high {4e-17 3.89332e-17}
dict set flips typ_1p20V_25C 1.00 CLKD cl a_low {6e-17 5.8e-17}
dict set flips typ_1p20V_25C 1.00 CLKD cr all_high {4.5e-17 4.37999e-17}
dict set flips typ_1p20V_25C 1.00 CLKD cr a_low {6.75e-17 6.525e-17}
dict set flips typ_1p20V_25C 1.00 xcore_ENB cl all_high {2e-16 1.94666e-16}
dict set flips typ_1p20V_25C 1.00 xcore_ENB cl a_low {3e-16 2.9e-16}
dict set flips typ_1p20V_25C 1.00 xcore_ENB cr all_high {2.2e-16 2.14133e-16}
dict set flips typ_1p20V_25C 1.00 xcore_ENB cr a_low {3.3e-16 3.19e-16}
dict set flips typ_1p20V_25C 1.00 CLK cl all_high {3e-16 2.91999e-16}
dict set flips typ_1p20V_25C 1.00 CLK cl a_low {4.5e-16 4.35e-16}
dict set flips typ_1p20V_25C 1.00 CLK cr all_high {3.2e-16 3.11466e-16}
dict set flips typ_1p20V_25C 1.00 CLK cr a_low {4.8e-16 4.64e-16}
dict set flips typ_1p20V_25C 1.00 A cl all_high {1.1e-16 1.07066e-16}
dict set flips typ_1p20V_25C 1.00 A cl a_low {1.65e-16 1.595e-16}
dict set flips typ_1p20V_25C 1.00 A cr all_high {1.3e-16 1.26533e-16}
dict set flips typ_1p20V_25C 1.00 A cr a_low {1.95e-16 1.885e-16}
dict set flips typ_1p20V_25C 1.00 B cl all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 B cl a_low {1.65e-16 1.595e-16}
dict set flips typ_1p20V_25C 1.00 B cr all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 B cr a_low {1.95e-16 1.885e-16}
dict set flips typ_1p20V_25C 1.00 xcore_TAIL cl all_high {5e-17 4.86665e-17}
dict set flips typ_1p20V_25C 1.00 xcore_TAIL cl a_low {7.5e-17 7.25e-17}
dict set flips typ_1p20V_25C 1.00 xcore_TAIL cr all_high {6e-17 5.83998e-17}
dict set flips typ_1p20V_25C 1.00 xcore_TAIL cr a_low {9e-17 8.7e-17}
dict set flips typ_1p20V_25C 1.00 xcore_XL cl all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_XL cl a_low {7.5e-17 7.25e-17}
dict set flips typ_1p20V_25C 1.00 xcore_XL cr all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_XL cr a_low {9e-17 8.7e-17}
dict set flips typ_1p20V_25C 1.00 xcore_XR cl all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_XR cl a_low {7.5e-17 7.25e-17}
dict set flips typ_1p20V_25C 1.00 xcore_XR cr all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_XR cr a_low {9e-17 8.7e-17}
dict set flips typ_1p20V_25C 1.00 xcore_OUTL cl all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_OUTL cl a_low {7.5e-17 7.25e-17}
dict set flips typ_1p20V_25C 1.00 xcore_OUTL cr all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_OUTL cr a_low {9e-17 8.7e-17}
dict set flips typ_1p20V_25C 1.00 xcore_OUTR cl all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_OUTR cl a_low {7.5e-17 7.25e-17}
dict set flips typ_1p20V_25C 1.00 xcore_OUTR cr all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_OUTR cr a_low {9e-17 8.7e-17}
dict set flips typ_1p20V_25C 1.00 Y cl all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 Y cl a_low {none 1e-15}
dict set flips typ_1p20V_25C 1.00 Y cr all_high {7e-16 6.81332e-16}
dict set flips typ_1p20V_25C 1.00 Y cr a_low {1.05e-15 1.015e-15}
dict set flips typ_1p20V_25C 1.00 xcore_DUMMY cl all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_DUMMY cl a_low {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_DUMMY cr all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_DUMMY cr a_low {1.05e-15 1.015e-15}
dict set flips typ_1p20V_25C 1.00 xpulse_D1 cl all_high {6e-17 5.83998e-17}
dict set flips typ_1p20V_25C 1.00 xpulse_D1 cl a_low {9e-17 8.7e-17}
dict set flips typ_1p20V_25C 1.00 xpulse_D1 cr all_high {6.5e-17 6.32665e-17}
dict set flips typ_1p20V_25C 1.00 xpulse_D1 cr a_low {9.75e-17 9.425e-17}
dict set flips typ_1p20V_25C 1.00 xpulse_D2 cl all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xpulse_D2 cl a_low {9e-17 8.7e-17}
dict set flips typ_1p20V_25C 1.00 xpulse_D2 cr all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xpulse_D2 cr a_low {9.75e-17 9.425e-17}
dict set flips typ_1p20V_25C 1.00 xpulse_D3 cl all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xpulse_D3 cl a_low {9e-17 8.7e-17}
dict set flips typ_1p20V_25C 1.00 xpulse_D3 cr all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xpulse_D3 cr a_low {9.75e-17 9.425e-17}
dict set flips typ_1p20V_25C 1.00 xpulse_D5 cl all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xpulse_D5 cl a_low {9e-17 8.7e-17}
dict set flips typ_1p20V_25C 1.00 xpulse_D5 cr all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xpulse_D5 cr a_low {9.75e-17 9.425e-17}
dict set flips typ_1p20V_25C 1.00 xpulse_CLKE cl all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xpulse_CLKE cl a_low {9e-17 8.7e-17}
dict set flips typ_1p20V_25C 1.00 xpulse_CLKE cr all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xpulse_CLKE cr a_low {9.75e-17 9.425e-17}
dict set flips typ_1p20V_25C 1.00 xpulse_NOR cl all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xpulse_NOR cl a_low {9e-17 8.7e-17}
dict set flips typ_1p20V_25C 1.00 xpulse_NOR cr all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xpulse_NOR cr a_low {9.75e-17 9.425e-17}
dict set flips typ_1p20V_25C 1.00 xcore_xbranch_a_PLATE cr all_high {8e-17 7.78665e-17}
dict set flips typ_1p20V_25C 1.00 xcore_xbranch_a_PLATE cr a_low {1.2e-16 1.16e-16}
dict set flips typ_1p20V_25C 1.00 xcore_xbranch_b_PLATE cr all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_xbranch_b_PLATE cr a_low {1.2e-16 1.16e-16}
dict set flips typ_1p20V_25C 1.00 xcore_xreplica_3_PLATE cl all_high {9e-17 8.75998e-17}
dict set flips typ_1p20V_25C 1.00 xcore_xreplica_3_PLATE cl a_low {1.35e-16 1.305e-16}
dict set flips typ_1p20V_25C 1.00 xcore_LOW_PLATE cl all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_LOW_PLATE cl a_low {1.35e-16 1.305e-16}
dict set flips typ_1p20V_25C 1.00 xcore_xbranch_a_DRAIN cl all_high {1.5e-16 1.46e-16}
dict set flips typ_1p20V_25C 1.00 xcore_xbranch_a_DRAIN cl a_low {2.25e-16 2.175e-16}
dict set flips typ_1p20V_25C 1.00 xcore_xbranch_a_DRAIN cr all_high {1.6e-16 1.55733e-16}
dict set flips typ_1p20V_25C 1.00 xcore_xbranch_a_DRAIN cr a_low {2.4e-16 2.32e-16}
dict set flips typ_1p20V_25C 1.00 xcore_xbranch_b_DRAIN cl all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_xbranch_b_DRAIN cl a_low {2.25e-16 2.175e-16}
dict set flips typ_1p20V_25C 1.00 xcore_xbranch_b_DRAIN cr all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_xbranch_b_DRAIN cr a_low {2.4e-16 2.32e-16}
dict set flips typ_1p20V_25C 1.00 xcore_LOW_DRAIN cl all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_LOW_DRAIN cl a_low {2.25e-16 2.175e-16}
dict set flips typ_1p20V_25C 1.00 xcore_LOW_DRAIN cr all_high {none 1e-15}
dict set flips typ_1p20V_25C 1.00 xcore_LOW_DRAIN cr a_low {2.4e-16 2.32e-16}
dict set limits supplies cl {1e-16 flip typ_1p20V_25C 1.00 VSS all_high}
dict set limits supplies cr {1.2e-16 flip typ_1p20V_25C 1.00 VSS all_high}
dict set limits rst cl {2e-17 flip typ_1p20V_25C 1.00 RST all_high}
dict set limits rst cr {2.5e-17 flip typ_1p20V_25C 1.00 RST all_high}
dict set limits ev cl {3e-17 flip typ_1p20V_25C 1.00 EV all_high}
dict set limits ev cr {3.5e-17 flip typ_1p20V_25C 1.00 EV all_high}
dict set limits clkd cl {4e-17 flip typ_1p20V_25C 1.00 CLKD all_high}
dict set limits clkd cr {4.5e-17 flip typ_1p20V_25C 1.00 CLKD all_high}
dict set limits enb cl {2e-16 flip typ_1p20V_25C 1.00 xcore_ENB all_high}
dict set limits enb cr {2.2e-16 flip typ_1p20V_25C 1.00 xcore_ENB all_high}
dict set limits clk cl {3e-16 flip typ_1p20V_25C 1.00 CLK all_high}
dict set limits clk cr {3.2e-16 flip typ_1p20V_25C 1.00 CLK all_high}
dict set limits inputs cl {1.1e-16 flip typ_1p20V_25C 1.00 A all_high}
dict set limits inputs cr {1.3e-16 flip typ_1p20V_25C 1.00 A all_high}
dict set limits latch cl {5e-17 flip typ_1p20V_25C 1.00 xcore_TAIL all_high}
dict set limits latch cr {6e-17 flip typ_1p20V_25C 1.00 xcore_TAIL all_high}
dict set limits outputs cl {1e-15 bracket}
dict set limits outputs cr {7e-16 flip typ_1p20V_25C 1.00 Y all_high}
dict set limits pulse cl {6e-17 flip typ_1p20V_25C 1.00 xpulse_D1 all_high}
dict set limits pulse cr {6.5e-17 flip typ_1p20V_25C 1.00 xpulse_D1 all_high}
dict set limits input_plates cr {8e-17 flip typ_1p20V_25C 1.00 xcore_xbranch_a_PLATE all_high}
dict set limits replica_plates cl {9e-17 flip typ_1p20V_25C 1.00 xcore_xreplica_3_PLATE all_high}
dict set limits drains cl {1.5e-16 flip typ_1p20V_25C 1.00 xcore_xbranch_a_DRAIN all_high}
dict set limits drains cr {1.6e-16 flip typ_1p20V_25C 1.00 xcore_xbranch_a_DRAIN all_high}
