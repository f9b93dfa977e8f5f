* cornerCAP.lib  Stand-in kit: no parameters

.LIB cap_typ
.ENDL cap_typ

.LIB cap_typ_mismatch
.ENDL cap_typ_mismatch

.LIB cap_bcs
.ENDL cap_bcs

.LIB cap_bcs_mismatch
.ENDL cap_bcs_mismatch

.LIB cap_wcs
.ENDL cap_wcs

.LIB cap_wcs_mismatch
.ENDL cap_wcs_mismatch
