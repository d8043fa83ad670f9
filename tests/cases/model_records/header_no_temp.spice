* typical
.option seed=1 method=gear reltol=1e-4
.param vdd=2.0
