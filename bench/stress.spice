* NENLAD gate stress bench
* ----------------------------------------------------------------------------
* stress.spice  Device voltages enabled and in power-down
* ----------------------------------------------------------------------------

.include circuit/nenlad.spice
.include bench/load.spice

* Supply and PD
* Both states are static for years, so each is judged at its DC operating
* point. The diode-limited levels of the PD buffer creep for milliseconds at
* -40 C, and a transient sample of a few hundred microseconds reads low.
VSUP SUP 0 DC {vdd}
RSUP SUP VDD 10
VPDS PDS 0 DC 0
RPD PDS PD 10k
VLEVEL LEVEL 0 DC {vdd}

* Macro and loads
XDUT VDD 0 PD IOUT1 IOUT2 IOUT3 IOUT4 nenlad
VS1 LD1 IOUT1 0
VS2 LD2 IOUT2 0
VS3 LD3 IOUT3 0
VS4 LD4 IOUT4 0
XL1 VDD 0 LD1 nenlad_load
XL2 VDD 0 LD2 nenlad_load
XL3 VDD 0 LD3 nenlad_load
XL4 VDD 0 LD4 nenlad_load

.control
set filetype=ascii

* Enabled state
* The operating point is held against a transient settled from zero.
tran 1u 200u uic
meas tran settled avg i(VS1) from=180u to=200u
set settled_value = "$&settled"
op
let op_error_pct = 100*abs(i(VS1) - $settled_value)/$settled_value
print op_error_pct
write stress_enabled.raw

* Power-down state
let level = v(LEVEL)
alter VPDS dc = $&level
op
let off_iout_na = 1e9*abs(i(VS1))
print off_iout_na
write stress_pd.raw
.endc
.end
