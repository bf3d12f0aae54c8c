* One MIM unit with a garbled width
.subckt top a b
X0 a b cap_cmim l=5.4u w=five
.ends
