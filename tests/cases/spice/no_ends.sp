.subckt a x
XM1 x x x x sg13_lv_nmos w=1u
