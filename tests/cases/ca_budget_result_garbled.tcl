ratio_d8_1p00 1.1 ratio_d7_1p00 {0.9 ratio_offset_1p00 1.05 margin_1p00 2.5
