.subckt a x
M1 x x x x nmos
.ends a
