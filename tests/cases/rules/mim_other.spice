* One MIM unit in a subcircuit of another name
.subckt other a b
X0 a b cap_cmim l=5.4u w=5.4u
.ends
