* NENLAD function bench
* ----------------------------------------------------------------------------
* function.spice  Power-up, power-down cycle and wake-up
* ----------------------------------------------------------------------------

.include circuit/nenlad.spice
.include bench/load.spice

* Supply and PD
* PD is asserted from 150 to 300 us with 100 ns edges.
VSUP SUP 0 PWL(0 0 10u {vdd})
RSUP SUP VDD 10
VPDS PDS 0 PWL(0 0 150u 0 150.1u {vdd} 300u {vdd} 300.1u 0)
RPD PDS PD 10k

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

.save i(VSUP) i(VS1) i(VS2) i(VS3) i(VS4)
.tran 1u 500u

.control
run

* Before power-down
meas tran up1 avg i(VS1) from=130u to=150u
meas tran up4 avg i(VS4) from=130u to=150u

* Power-down
meas tran off avg i(VSUP) from=270u to=300u

* After wake-up
meas tran iout1 avg i(VS1) from=480u to=500u
meas tran iout2 avg i(VS2) from=480u to=500u
meas tran iout3 avg i(VS3) from=480u to=500u
meas tran iout4 avg i(VS4) from=480u to=500u
meas tran isup avg i(VSUP) from=480u to=500u

* One line per output, each judged
let iout_ua = 1e6*iout1
print iout_ua
let iout_ua = 1e6*iout2
print iout_ua
let iout_ua = 1e6*iout3
print iout_ua
let iout_ua = 1e6*iout4
print iout_ua

let isupply_ua = -1e6*isup
print isupply_ua
let off_na = -1e9*off
print off_na
let wake_shift_pct = 100*(iout1 - up1)/up1
print wake_shift_pct
let wake_shift_pct = 100*(iout4 - up4)/up4
print wake_shift_pct
.endc
.end
