* cornerMOShv.lib  Stand-in kit: no parameters

.LIB mos_tt
.ENDL mos_tt

.LIB mos_tt_mismatch
.ENDL mos_tt_mismatch

.LIB mos_ff
.ENDL mos_ff

.LIB mos_ff_mismatch
.ENDL mos_ff_mismatch

.LIB mos_ss
.ENDL mos_ss

.LIB mos_ss_mismatch
.ENDL mos_ss_mismatch
