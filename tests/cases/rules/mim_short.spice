* One MIM unit, 5.0 um long
.subckt top a b
X0 a b cap_cmim l=5.0u w=5.4u
.ends
