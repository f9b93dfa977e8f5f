* cornerMOSlv.lib  Stand-in kit: process part of the offset

.LIB mos_tt
.param process_mv = 1.0
.ENDL mos_tt

.LIB mos_tt_mismatch
.param process_mv = 1.5
.ENDL mos_tt_mismatch

.LIB mos_ff
.param process_mv = 2.0
.ENDL mos_ff

.LIB mos_ff_mismatch
.param process_mv = 2.5
.ENDL mos_ff_mismatch

.LIB mos_ss
.param process_mv = -3.0
.ENDL mos_ss

.LIB mos_ss_mismatch
.param process_mv = -2.5
.ENDL mos_ss_mismatch
