.subckt a x y
C1 x y 1f
R1 x
.ends a
