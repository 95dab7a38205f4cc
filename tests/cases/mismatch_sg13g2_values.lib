* Hand-written stand-in for the low-voltage MOS mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0050
.param sg13g2_lv_nmos_factuo_mm  = 0.008
.param sg13g2_lv_nmos_dw_mm      = 6e-9
.param sg13g2_lv_nmos_dl_mm      = 3n

.param sg13g2_lv_pmos_delvto_mm  = 0.0030
