ratio_v8 1.1 ratio_v7 0.9 ratio_vsw 1.05 margin_sigma 2.5 predicted_miss 1.2e-4 mc_misses 0 mc_samples 100 sweep {{point 1 scale 0.5 area_um2 72.2 c_f 8.7e-16 margin_sigma 2.1}}
