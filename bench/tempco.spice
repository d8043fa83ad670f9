* NENLAD temperature drift bench
* ----------------------------------------------------------------------------
* tempco.spice  Outputs at -40, 25 and 125 C
* ----------------------------------------------------------------------------

.include circuit/nenlad.spice
.include bench/load.spice

* Supply and PD
* One power-up transient per temperature in place of a DC temperature sweep,
* whose first operating point can settle in the off state.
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

.save i(VS1) i(VS4)

.control

* Settled outputs at each temperature
option temp=-40
tran 1u 200u
meas tran cold1 avg i(VS1) from=180u to=200u
meas tran cold4 avg i(VS4) from=180u to=200u
set cold1_value = "$&cold1"
set cold4_value = "$&cold4"
option temp=25
tran 1u 200u
meas tran room1 avg i(VS1) from=180u to=200u
meas tran room4 avg i(VS4) from=180u to=200u
set room1_value = "$&room1"
set room4_value = "$&room4"
option temp=125
tran 1u 200u
meas tran hot1 avg i(VS1) from=180u to=200u
meas tran hot4 avg i(VS4) from=180u to=200u

* Change from -40 to 125 C over the value at 25 C
let drift_pct = 100*(hot1 - $cold1_value)/$room1_value
print drift_pct
let drift_pct = 100*(hot4 - $cold4_value)/$room4_value
print drift_pct
let room_ua = 1e6*$room1_value
print room_ua
.endc
.end
