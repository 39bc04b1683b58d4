* made-up mismatch parameters, not the kit's
.param sg13g2_lv_nmos_delvto_mm  = 0.0045
.param sg13g2_lv_nmos_factuo_mm  = 6m
.param sg13g2_lv_nmos_dw_mm      = 3e-9
.param sg13g2_lv_nmos_dl_mm      = 1e-9

.param sg13g2_lv_pmos_delvto_mm  = 0.0030
.param sg13g2_lv_pmos_factuo_mm  = 0.0040
.param sg13g2_lv_pmos_dw_mm      = 3e-9
.param sg13g2_lv_pmos_dl_mm      = 1e-9
