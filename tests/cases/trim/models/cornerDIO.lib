* cornerDIO.lib  Stand-in kit: no parameters

.LIB dio_tt
.ENDL dio_tt

.LIB dio_ff
.ENDL dio_ff

.LIB dio_ss
.ENDL dio_ss
