* NENLAD supply rejection bench
* ----------------------------------------------------------------------------
* supply_rejection.spice  Output ripple per volt of supply, 10 Hz to 10 MHz
* ----------------------------------------------------------------------------

.include circuit/nenlad.spice
.include bench/load.spice

* Supply and PD
VSUP SUP 0 DC {vdd} AC 1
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

* DC iterations
* At slow, 2.0 V and -40 C the PD buffer's bias stack runs at femtoamps, and
* the operating point needs up to 1000 Newton iterations, as in the noise
* bench.
.option itl1=1000

.control

* Settled state from a transient
* The AC analysis linearises about the operating point, which is compared
* with the end of a transient started from zero (uic) so that a wrong
* operating point fails the run.
tran 1u 250u uic
meas tran tran1 avg i(VS1) from=230u to=250u
set settled = "$&tran1"
op
let op_error_pct = 100*abs(i(VS1) - $settled)/$settled
print op_error_pct
let dc1 = i(VS1)
let dc2 = i(VS2)
let dc3 = i(VS3)
let dc4 = i(VS4)

* Ripple per volt of supply, % of each output's DC value
ac dec 10 10 10meg
let ripple1 = 100*mag(i(VS1))/mag(v(VDD))/abs(op1.dc1)
let ripple2 = 100*mag(i(VS2))/mag(v(VDD))/abs(op1.dc2)
let ripple3 = 100*mag(i(VS3))/mag(v(VDD))/abs(op1.dc3)
let ripple4 = 100*mag(i(VS4))/mag(v(VDD))/abs(op1.dc4)

* Curve of IOUT1, 10 MHz for information
meas ac ripple_10hz_pct   find ripple1 at=10
meas ac ripple_1khz_pct   find ripple1 at=1k
meas ac ripple_10khz_pct  find ripple1 at=10k
meas ac ripple_30khz_pct  find ripple1 at=31.6228k
meas ac ripple_100khz_pct find ripple1 at=100k
meas ac ripple_300khz_pct find ripple1 at=316.228k
meas ac ripple_1mhz_pct   find ripple1 at=1meg
meas ac ripple_10mhz_pct  find ripple1 at=10meg

* Peak from 10 Hz to 1 MHz, each output
* The upper bound sits a little past 1 MHz so that the 1 MHz point is read.
meas ac peak1 max ripple1 from=10 to=1.01meg
meas ac peak2 max ripple2 from=10 to=1.01meg
meas ac peak3 max ripple3 from=10 to=1.01meg
meas ac peak4 max ripple4 from=10 to=1.01meg
let rejection_pct = peak1
print rejection_pct
let rejection_pct = peak2
print rejection_pct
let rejection_pct = peak3
print rejection_pct
let rejection_pct = peak4
print rejection_pct
.endc
.end
