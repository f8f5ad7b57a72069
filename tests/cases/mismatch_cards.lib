* mismatch and model cards in the kit's forms, for the card edits
.param sg13g2_lv_nmos_delvto_mm  = 0.004
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.002
.param sg13g2_lv_pmos_factuo_mm  = 0.003
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9

.model sg13g2_lv_nmos_psp pspnqs103va type=+1
+ cf            =  0.0                         cfl           =  8.0e-08                  cflexp        =  3.9
.model sg13g2_lv_nmos_psp_rf pspnqs103va type=+1
+ cf            =  0.0                         cfl           =  8.0e-08                  cflexp        =  3.9
.model sg13g2_lv_pmos_psp pspnqs103va type=-1
+ cf            =  0.0                         cfl           =  2.0e-04                  cflexp        =  3.0
.model nmoscl_psp pspnqs103va type=+1
+ cf            =  0.0                         cfl           =  8.0e-08                  cflexp        =  3.9

.model res_rppd r3_cmc
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations for rsh
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
