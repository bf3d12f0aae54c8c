* Two half MIM units
.subckt top a b
X0 a b cap_cmim l=5.4u w=2.7u
X1 a b cap_cmim l=5.4u w=2.7u
.ends
