* corner sections in the kit's form, cut down
.LIB res_typ
  .param rsh_rhigh = 1360
.ENDL res_typ

.LIB res_typ_mismatch
  .param rsh_rppd  = 255.0
.ENDL res_typ_mismatch
