* mismatch parameters
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_nmos_dw_mm      = 3e-9
.param sg13g2_hv_nmos_dl_mm      = 3e-9
