* made-up mismatch parameters without the PMOS mobility factor
.param sg13g2_lv_nmos_delvto_mm  = 0.0045
.param sg13g2_lv_nmos_factuo_mm  = 0.0060
.param sg13g2_lv_pmos_delvto_mm  = 0.0030
.param sg13g2_lv_pmos_dw_mm      = 3e-9
