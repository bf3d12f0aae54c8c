* One MIM unit
.subckt top a b
X0 a b cap_cmim
+ l=5.4u w=5.4u
.ends
