* cell, extracted by Magic
.subckt cell VSS G OUT1 OUT2
X0 na G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X1 OUT1 G na na sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X2 nb G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X3 OUT2 G nb nb sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
C0 na VSS 1e-15
.ends cell
