* Cut-down PSP cards. The _rf cards and the kuo family must not be read as uo.
.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ pscebo        =  0.0                         pscedo        =  0.0                         uo            =  0.099999
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0                        dta           =  0.0
+ dlq           = '-1.3721e-08 -((1-pre_layout)*2e-08 )'     dwq           = -1e-08
+ pscebo        =  0.0                         pscedo        =  0.0                         uo            =  0.045582
+ stmueo        =  0.98971                     themuo        =  '2.0546*sg13g2_lv_nmos_themuo'                                             stthemuo      =  4.441e-15
+ wlod          =  0.0                         kuo           =  0.5                         kvsat         =  0.0
+ tkuo          =  0.3                         lkuo          =  0.2                         wkuo          =  0.1

.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ level         =  103.60                      tr            =  27.0                        dta           =  0.0
+ pscebo        =  0.0                         pscedo        =  0.0                         muo           =  0.017232
+ wlod          =  0.0                         kuo           =  0.7                         kvsat         =  0.0
.model sg13g2_lv_pmos_psp_rf pspnqs103va       type          =  -1
+ pscebo        =  0.0                         pscedo        =  0.0                         uo            =  0.088888
