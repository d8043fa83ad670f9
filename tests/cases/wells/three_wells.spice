* cell, extracted by Magic
.subckt cell VSS G OUT1 OUT2 OUT3
X0 OUT1 G na na sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X1 OUT2 G nb nb sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X2 OUT3 G nc nc sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
.ends cell
