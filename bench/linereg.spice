* NENLAD line regulation bench
* ----------------------------------------------------------------------------
* linereg.spice  Outputs over VDD from 2.0 to 3.6 V
* ----------------------------------------------------------------------------

.include circuit/nenlad.spice
.include bench/load.spice

* Supply and PD
VSUP SUP 0 {vdd}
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
.dc VSUP 2.0 3.6 0.02

.control
run

* Ripple, peak to peak over the mean
meas dc max1 max i(VS1)
meas dc min1 min i(VS1)
meas dc avg1 avg i(VS1)
meas dc max2 max i(VS2)
meas dc min2 min i(VS2)
meas dc avg2 avg i(VS2)
meas dc max3 max i(VS3)
meas dc min3 min i(VS3)
meas dc avg3 avg i(VS3)
meas dc max4 max i(VS4)
meas dc min4 min i(VS4)
meas dc avg4 avg i(VS4)
let ripple_pct = 100*(max1 - min1)/avg1
print ripple_pct
let ripple_pct = 100*(max2 - min2)/avg2
print ripple_pct
let ripple_pct = 100*(max3 - min3)/avg3
print ripple_pct
let ripple_pct = 100*(max4 - min4)/avg4
print ripple_pct

* Headroom at 2.0 V
meas dc foot_low_v find v(XDUT.XLADDER.FOOT) at=2.0
meas dc isum_low_v find v(XDUT.ISUM) at=2.0
meas dc iref_low_v find v(XDUT.IREF) at=2.0
let mirror_headroom_v = 2.0 - iref_low_v
print foot_low_v
print isum_low_v
print mirror_headroom_v
.endc
.end
