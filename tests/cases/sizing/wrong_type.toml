# ----------------------------------------------------------------------------
# wrong_type.toml  Sizing input with the step as a string
# ----------------------------------------------------------------------------

[fit]
step   = "3.0"
span   = 16.0
window = 2.5

[process]
kprime_ua_per_v2 = 53.0
vth_v            = 0.61
slope            = 1.3
temperature_c    = 27.0
rsheet_ohm       = 1360.0
res_width_um     = 0.5
res_width_eff_um = 0.46

[design]
span_low_ua = 0.7
m1_ratio    = 10.0
length_um   = 10.0
iin_ua      = 4.0
vdd_v       = 3.3
isum_ua     = 1.0
