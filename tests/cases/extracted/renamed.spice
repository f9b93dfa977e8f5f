* caparray_s whose plate ports are named otherwise
.subckt caparray_s TOP BOT1 BOT2 VSS
X0 TOP BOT1 cap_cmim l=5.72u w=5.72u
X1 TOP BOT2 cap_cmim l=5.72u w=5.72u
.ends caparray_s
