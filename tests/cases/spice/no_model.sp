.subckt a x
XM1 w=1u
.ends a
