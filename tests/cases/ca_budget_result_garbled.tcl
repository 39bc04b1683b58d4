ratio_v8 1.1 ratio_v7 {0.9 ratio_vsw 1.05 margin_sigma 2.5
