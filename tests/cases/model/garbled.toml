[capacitors
c1_pf = 1.0
