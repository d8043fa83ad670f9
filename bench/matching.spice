* NENLAD matching bench
* ----------------------------------------------------------------------------
* matching.spice  Output-to-output error of one mismatch sample
* ----------------------------------------------------------------------------

.include circuit/nenlad.spice
.include bench/load.spice

* Supply and PD
VSUP SUP 0 PWL(0 0 10u {vdd})
RSUP SUP VDD 10
RPD PD 0 10k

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

.save i(VS1) i(VS2) i(VS3) i(VS4)
.tran 1u 250u

.control
run

* Settled outputs
meas tran i1 avg i(VS1) from=230u to=250u
meas tran i2 avg i(VS2) from=230u to=250u
meas tran i3 avg i(VS3) from=230u to=250u
meas tran i4 avg i(VS4) from=230u to=250u

* Errors against the mean of four
let mean4 = (i1 + i2 + i3 + i4)/4
let error_pct = 100*(i1 - i4)/mean4
let inner_error_pct = 100*(i2 - i3)/mean4
print error_pct
print inner_error_pct
.endc
.end
