* NENLAD line regulation bench
* ----------------------------------------------------------------------------
* linereg.spice  Outputs over VDD from 2.0 to 3.6 V
* ----------------------------------------------------------------------------

.include circuit/nenlad.spice
.include bench/load.spice

* Supply and PD
* A slow ramp after power-up takes the place of a DC sweep, whose first
* operating point can settle in the off state. Output capacitance carries
* under 0.1 nA at 400 V/s.
VSUP SUP 0 PWL(0 0 10u 2.0 200u 2.0 4.2m 3.6)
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

.save i(VS1) i(VS2) i(VS3) i(VS4) v(XDUT.XLADDER.FOOT) v(XDUT.ISUM) v(XDUT.IREF) v(VDD)
.tran 5u 4.2m

.control
run

* Ripple, peak to peak over the mean
meas tran max1 max i(VS1) from=200u to=4.2m
meas tran min1 min i(VS1) from=200u to=4.2m
meas tran avg1 avg i(VS1) from=200u to=4.2m
meas tran max2 max i(VS2) from=200u to=4.2m
meas tran min2 min i(VS2) from=200u to=4.2m
meas tran avg2 avg i(VS2) from=200u to=4.2m
meas tran max3 max i(VS3) from=200u to=4.2m
meas tran min3 min i(VS3) from=200u to=4.2m
meas tran avg3 avg i(VS3) from=200u to=4.2m
meas tran max4 max i(VS4) from=200u to=4.2m
meas tran min4 min i(VS4) from=200u to=4.2m
meas tran avg4 avg i(VS4) from=200u to=4.2m
let ripple_pct = 100*(max1 - min1)/avg1
print ripple_pct
let ripple_pct = 100*(max2 - min2)/avg2
print ripple_pct
let ripple_pct = 100*(max3 - min3)/avg3
print ripple_pct
let ripple_pct = 100*(max4 - min4)/avg4
print ripple_pct

* Headroom at 2.0 V
meas tran foot_low_v find v(XDUT.XLADDER.FOOT) at=200u
meas tran isum_low_v find v(XDUT.ISUM) at=200u
meas tran iref_low_v find v(XDUT.IREF) at=200u
meas tran vdd_low_v find v(VDD) at=200u
let mirror_headroom_v = vdd_low_v - iref_low_v
print foot_low_v
print isum_low_v
print mirror_headroom_v
meas tran isum_high_v find v(XDUT.ISUM) at=4.2m
print isum_high_v
.endc
.end
