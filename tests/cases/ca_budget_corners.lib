* Corner sections as the kit's cornerMOSlv.lib names them, without their
* parameters. The slow section has no mismatch twin.
.LIB mos_tt
.ENDL mos_tt

.LIB mos_tt_mismatch
  .include sg13g2_moslv_mismatch.lib
.ENDL mos_tt_mismatch

.LIB mos_ss
.ENDL mos_ss

* .LIB mos_ss_mismatch
