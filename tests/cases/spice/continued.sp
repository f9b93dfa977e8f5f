* title
.subckt a d g
XM1 d g 0 0 sg13_lv_nmos
+ w=1u l=0.5u ng=2 m=1 $ note
.ends a
