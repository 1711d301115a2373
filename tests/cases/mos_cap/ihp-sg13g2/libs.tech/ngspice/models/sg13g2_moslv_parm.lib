* Stand-in for the kit's PSP cards: round values, only the parameters of the gate capacitance

.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ swgeo         =  1.0                         swjunasym     =  0.0                         lvaro         =  0.0
+ lvarl         =  0.0                         lvarw         =  0.0                         lap           =  5e-08
+ wvaro         =  0.0                         wvarl         =  0.0                         wvarw         =  0.0
+ wot           =  0.0                         dlq           = '-1e-08 -((1-pre_layout)*2e-08 )'     dwq           =  0.0
+ toxo          =  '2e-09*sg13g2_lv_nmos_toxo'                                              epsroxo       =  3.9
+ toxovo        =  '2e-09*sg13g2_lv_nmos_toxovo'                                            lov           =  5e-08
+ cgbovl        =  0.0
+ cfrw          =  '1e-16 / ng'

.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ swgeo         =  1.0                         swjunasym     =  0.0                         lvaro         =  1e-07
+ lvarl         = -0.5                         lvarw         =  0.0                         lap           =  2.5e-08
+ wvaro         =  0.0                         wvarl         =  0.0                         wvarw         =  0.0
+ wot           =  1e-08                       dlq           = '-5e-08 -((1-pre_layout)*3e-08 )'     dwq           =  1e-08
+ toxo          =  '2e-09*sg13g2_lv_pmos_toxo'                                              epsroxo       =  3.9
+ toxovo        =  '2e-09*sg13g2_lv_pmos_toxovo'                                            lov           =  2.5e-08
+ cgbovl        =  2e-17
+ cfrw          =  '1e-16 / ng'

.model unknown_factor_psp psp103va             type          =  +1
+ toxo          =  '2e-09*sg13g2_lv_nmos_toxq'                                              epsroxo       =  3.9

.model garbled_psp psp103va                    type          =  +1
+ toxo          =  '2e-09*(sg13g2_lv_nmos_toxo'                                             epsroxo       =  3.9
