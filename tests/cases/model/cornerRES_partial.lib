* cornerRES_partial.lib  res_typ whole, res_bcs without its rppd sheet, no res_wcs
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rppd  = 260.0
  .param rsh_rsil  = 7.0
  .param res_area  = 1.0
  .param res_rpara = 1.0

.include resistors_mod.lib
.ENDL res_typ

.LIB res_bcs
  .param rsh_rhigh = 1020
  .param rsh_rsil  = 6.02

.include resistors_mod.lib
.ENDL res_bcs
