* cornerRES.lib  Stand-in kit: resistor part of the offset

.LIB res_typ
.param res_mv = 0
.ENDL res_typ

.LIB res_typ_mismatch
.param res_mv = 0
.ENDL res_typ_mismatch

.LIB res_bcs
.param res_mv = 0.1
.ENDL res_bcs

.LIB res_bcs_mismatch
.param res_mv = 0.1
.ENDL res_bcs_mismatch

.LIB res_wcs
.param res_mv = -0.1
.ENDL res_wcs

.LIB res_wcs_mismatch
.param res_mv = -0.1
.ENDL res_wcs_mismatch
