* made-up mismatch parameters with a garbled NMOS threshold
.param sg13g2_lv_nmos_delvto_mm  = 0.00x45
.param sg13g2_lv_nmos_factuo_mm  = 0.0060
.param sg13g2_lv_pmos_delvto_mm  = 0.0030
.param sg13g2_lv_pmos_factuo_mm  = 0.0040
