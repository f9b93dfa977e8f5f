* caparray_s with a device that no model file holds
.subckt caparray_s TOP B1 B2 VSS
X0 TOP B1 cap_cmim l=5.72u w=5.72u
X1 TOP B2 cap_cmim l=5.72u w=5.72u
X2 VSS VSS cap_unknown l=5.72u w=5.72u
.ends caparray_s
