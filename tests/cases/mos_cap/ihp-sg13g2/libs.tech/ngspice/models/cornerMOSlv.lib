* Stand-in for the kit's corner file: the oxide factors of one section

.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .param sg13g2_lv_nmos_toxovo = 1.0000
  .param sg13g2_lv_pmos_toxo   = 1.0000
  .param sg13g2_lv_pmos_toxovo = 1.0000
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_toxo   = 1.0400
  .param sg13g2_lv_nmos_toxovo = 1.0400
  .param sg13g2_lv_pmos_toxo   = 1.0400
  .param sg13g2_lv_pmos_toxovo = 1.0400
.ENDL mos_ss
