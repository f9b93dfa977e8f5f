* resistors_mod_partial.lib  rppd whose model card lacks the end temperature coefficient
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0 ps=0.18e-6 trise=0 m=1 sw_et=0
+postsim=0
+kappa=1.85
+weff=w+0.006e-6
+leff=(b+1)*l+(2/kappa*weff+ps)*b
+rzspec=35e-6
+rqrc=4.5e-6
+rz=rzspec/w-(postsim>0)*rqrc/w

NR1 1 bn 2 dt res_rppd L=leff W=weff m=m
+c1=1 c2=1

.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.006
+rc=rz
+tc1=170e-6
+tc2=0.4e-6

.ends rppd
