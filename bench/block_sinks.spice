* NENLAD sinks block bench
* ----------------------------------------------------------------------------
* block_sinks.spice  Output ratio and compliance of the sinks alone
* ----------------------------------------------------------------------------

.include circuit/nenlad_sinks.spice
.include bench/load.spice

* Supply, reference and PD
* The 1 uA reference stands in for the PMOS mirror output and rises with VDD.
VSUP SUP 0 PWL(0 0 10u {vdd})
RSUP SUP VDD 10
RPDN PDN 0 10k
IRA VDD RA PWL(0 0 10u 1u)
IRB VDD RB PWL(0 0 10u 1u)

* Copy A, outputs on their next-stage loads
VRA RA IREFA 0
XA 0 PDN IREFA A1 A2 A3 A4 nenlad_sinks
VA1 LA1 A1 0
VA2 LA2 A2 0
VA3 LA3 A3 0
VA4 LA4 A4 0
XLA1 VDD 0 LA1 nenlad_load
XLA2 VDD 0 LA2 nenlad_load
XLA3 VDD 0 LA3 nenlad_load
XLA4 VDD 0 LA4 nenlad_load

* Copy B, outputs swept together from 0.6 V to VDD
* The gate lines are held by the reference diode alone, IREFF through the
* filter resistor, which carries no DC current, so the outputs do not load
* one another. The ramp is 1.5 kV/s at most, at which the drains draw
* under 0.1 nA of charging current.
VSW SW 0 PWL(0 0.6 200u 0.6 2.2m {vdd})
VRB RB IREFB 0
XB 0 PDN IREFB B1 B2 B3 B4 nenlad_sinks
VB1 SW B1 0
VB2 SW B2 0
VB3 SW B3 0
VB4 SW B4 0

.save i(VRA) i(VA1) i(VA2) i(VA3) i(VA4) i(VB1) i(VB2) i(VB3) i(VB4) v(SW)
.tran 1u 2.2m

.control
run

* Ratio on the loads
meas tran iref avg i(VRA) from=150u to=200u
meas tran ia1 avg i(VA1) from=150u to=200u
meas tran ia2 avg i(VA2) from=150u to=200u
meas tran ia3 avg i(VA3) from=150u to=200u
meas tran ia4 avg i(VA4) from=150u to=200u
let ratio_error_pct = 100*abs(ia1/iref - 1)
print ratio_error_pct
let ratio_error_pct = 100*abs(ia2/iref - 1)
print ratio_error_pct
let ratio_error_pct = 100*abs(ia3/iref - 1)
print ratio_error_pct
let ratio_error_pct = 100*abs(ia4/iref - 1)
print ratio_error_pct

* Compliance, peak to peak over the mean
meas tran max1 max i(VB1) from=200u to=2.2m
meas tran min1 min i(VB1) from=200u to=2.2m
meas tran avg1 avg i(VB1) from=200u to=2.2m
meas tran max2 max i(VB2) from=200u to=2.2m
meas tran min2 min i(VB2) from=200u to=2.2m
meas tran avg2 avg i(VB2) from=200u to=2.2m
meas tran max3 max i(VB3) from=200u to=2.2m
meas tran min3 min i(VB3) from=200u to=2.2m
meas tran avg3 avg i(VB3) from=200u to=2.2m
meas tran max4 max i(VB4) from=200u to=2.2m
meas tran min4 min i(VB4) from=200u to=2.2m
meas tran avg4 avg i(VB4) from=200u to=2.2m
let compliance_pct = 100*(max1 - min1)/avg1
print compliance_pct
let compliance_pct = 100*(max2 - min2)/avg2
print compliance_pct
let compliance_pct = 100*(max3 - min3)/avg3
print compliance_pct
let compliance_pct = 100*(max4 - min4)/avg4
print compliance_pct

* Output conductance, end to end of the sweep
meas tran sweep_low_v find v(SW) at=200u
meas tran sweep_high_v find v(SW) at=2.2m
meas tran low1 find i(VB1) at=200u
meas tran high1 find i(VB1) at=2.2m
meas tran low2 find i(VB2) at=200u
meas tran high2 find i(VB2) at=2.2m
meas tran low3 find i(VB3) at=200u
meas tran high3 find i(VB3) at=2.2m
meas tran low4 find i(VB4) at=200u
meas tran high4 find i(VB4) at=2.2m
let gout_ns = 1e9*(high1 - low1)/(sweep_high_v - sweep_low_v)
print gout_ns
let gout_ns = 1e9*(high2 - low2)/(sweep_high_v - sweep_low_v)
print gout_ns
let gout_ns = 1e9*(high3 - low3)/(sweep_high_v - sweep_low_v)
print gout_ns
let gout_ns = 1e9*(high4 - low4)/(sweep_high_v - sweep_low_v)
print gout_ns
print sweep_low_v
print sweep_high_v
.endc
.end
