ratio_v8 1.1 ratio_v7 0.9 ratio_vsw 1.05 margin_sigma high predicted_miss 1.2e-4 mc_misses 0 mc_samples 100 sweep {}
