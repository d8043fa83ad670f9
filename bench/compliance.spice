* NENLAD compliance bench
* ----------------------------------------------------------------------------
* compliance.spice  Each output swept from 0.6 V to VDD
* ----------------------------------------------------------------------------

.include circuit/nenlad.spice
.include bench/load.spice

* Supply and PD
* Power-up, then a slow ramp of the outputs in place of a DC sweep, whose
* first operating point can settle in the off state.
VSUP SUP 0 PWL(0 0 10u {vdd})
RSUP SUP VDD 10
RPD PD 0 10k

* Output drive
* One copy of the macro per output, so that every swept output has its
* three neighbours on their normal loads. VX runs from 0 to 1 from 200 us to
* 2.2 ms and maps onto 0.6 V to VDD.
VX X 0 PWL(0 0 200u 0 2.2m 1)
BF F 0 V = 0.6 + v(X)*(v(VDD) - 0.6)

* Copy 1, IOUT1 swept
XDUT1 VDD 0 PD F1 A2 A3 A4 nenlad
VS1 F F1 0
XL12 VDD 0 A2 nenlad_load
XL13 VDD 0 A3 nenlad_load
XL14 VDD 0 A4 nenlad_load

* Copy 2, IOUT2 swept
XDUT2 VDD 0 PD B1 F2 B3 B4 nenlad
VS2 F F2 0
XL21 VDD 0 B1 nenlad_load
XL23 VDD 0 B3 nenlad_load
XL24 VDD 0 B4 nenlad_load

* Copy 3, IOUT3 swept
XDUT3 VDD 0 PD C1 C2 F3 C4 nenlad
VS3 F F3 0
XL31 VDD 0 C1 nenlad_load
XL32 VDD 0 C2 nenlad_load
XL34 VDD 0 C4 nenlad_load

* Copy 4, IOUT4 swept
XDUT4 VDD 0 PD D1 D2 D3 F4 nenlad
VS4 F F4 0
XL41 VDD 0 D1 nenlad_load
XL42 VDD 0 D2 nenlad_load
XL43 VDD 0 D3 nenlad_load

.save i(VS1) i(VS2) i(VS3) i(VS4) v(F)
.tran 1u 2.2m

.control
run

* Shift, peak to peak over the mean
meas tran max1 max i(VS1) from=200u to=2.2m
meas tran min1 min i(VS1) from=200u to=2.2m
meas tran avg1 avg i(VS1) from=200u to=2.2m
meas tran max2 max i(VS2) from=200u to=2.2m
meas tran min2 min i(VS2) from=200u to=2.2m
meas tran avg2 avg i(VS2) from=200u to=2.2m
meas tran max3 max i(VS3) from=200u to=2.2m
meas tran min3 min i(VS3) from=200u to=2.2m
meas tran avg3 avg i(VS3) from=200u to=2.2m
meas tran max4 max i(VS4) from=200u to=2.2m
meas tran min4 min i(VS4) from=200u to=2.2m
meas tran avg4 avg i(VS4) from=200u to=2.2m
let shift_pct = 100*(max1 - min1)/avg1
print shift_pct
let shift_pct = 100*(max2 - min2)/avg2
print shift_pct
let shift_pct = 100*(max3 - min3)/avg3
print shift_pct
let shift_pct = 100*(max4 - min4)/avg4
print shift_pct

* Sweep ends
meas tran sweep_low_v find v(F) at=200u
meas tran sweep_high_v find v(F) at=2.2m
print sweep_low_v
print sweep_high_v
.endc
.end
