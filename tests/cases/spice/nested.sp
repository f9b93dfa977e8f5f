.subckt a x
.subckt b y
.ends b
.ends a
