* extracted
.subckt a TOP B1
X0 TOP__1 B1 cap_cmim l=5u w=5u
Cw0 TOP B1 1.5e-16
Rw0 TOP TOP__1 0.04
.ends a
