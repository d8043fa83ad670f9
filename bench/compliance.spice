* NENLAD compliance bench
* ----------------------------------------------------------------------------
* compliance.spice  Each output swept from 0.6 V to VDD
* ----------------------------------------------------------------------------

.include circuit/nenlad.spice

* Supply and PD
* Power-up, then a slow ramp of the outputs in place of a DC sweep, whose
* first operating point can settle in the off state.
VSUP SUP 0 PWL(0 0 10u {vdd})
RSUP SUP VDD 10
RPD PD 0 10k

* Output drive
* One copy of the macro with all four outputs swept together. The sink gates
* draw no DC current, so a swept output reaches its neighbours only through
* gate-drain capacitance, a few picoamperes at this ramp rate. VX runs from
* 0 to 1 from 200 us to 2.2 ms and maps onto 0.6 V to VDD.
VX X 0 PWL(0 0 200u 0 2.2m 1)
BF F 0 V = 0.6 + v(X)*(v(VDD) - 0.6)

* Macro, every output on the sweep
XDUT VDD 0 PD F1 F2 F3 F4 nenlad
VS1 F F1 0
VS2 F F2 0
VS3 F F3 0
VS4 F F4 0

* Cascode body current
* A replica at each output's bias reads the impact-ionisation hole current,
* which no probe reaches inside an extracted netlist. It is as wide as the
* stack's two 10u/5u cascode units together. Its gate and source copy IREF
* and the stack's NB node, its drain sits on the swept
* output, and its body returns to its source through VBn, as in the drawn
* isolated wells. The replicas draw from the sweep source, not through VSn.
EG  RG  0 xdut.iref 0 1
ES1 RS1 0 xdut.xsinks.nb1 0 1
ES2 RS2 0 xdut.xsinks.nb2 0 1
ES3 RS3 0 xdut.xsinks.nb3 0 1
ES4 RS4 0 xdut.xsinks.nb4 0 1
XR1 F RG RS1 RB1 sg13_hv_nmos w=20u l=5u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
XR2 F RG RS2 RB2 sg13_hv_nmos w=20u l=5u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
XR3 F RG RS3 RB3 sg13_hv_nmos w=20u l=5u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
XR4 F RG RS4 RB4 sg13_hv_nmos w=20u l=5u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
VB1 RB1 RS1 0
VB2 RB2 RS2 0
VB3 RB3 RS3 0
VB4 RB4 RS4 0

.save i(VS1) i(VS2) i(VS3) i(VS4) v(F) i(VB1) i(VB2) i(VB3) i(VB4)
.tran 5u 2.2m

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

* Body current of each output's two cascode units, output at VDD
meas tran body1 find i(VB1) at=2.2m
meas tran body2 find i(VB2) at=2.2m
meas tran body3 find i(VB3) at=2.2m
meas tran body4 find i(VB4) at=2.2m
let body_na = 2e9*abs(body1)
print body_na
let body_na = 2e9*abs(body2)
print body_na
let body_na = 2e9*abs(body3)
print body_na
let body_na = 2e9*abs(body4)
print body_na
.endc
.end
