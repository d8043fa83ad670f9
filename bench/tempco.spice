* NENLAD temperature drift bench
* ----------------------------------------------------------------------------
* tempco.spice  Outputs over -40 to 125 C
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

.save i(VS1) i(VS2) i(VS3) i(VS4)
.dc TEMP -40 125 5

.control
run

* Change from -40 to 125 C over the value at 25 C
meas dc cold1 find i(VS1) at=-40
meas dc hot1 find i(VS1) at=125
meas dc room1 find i(VS1) at=25
meas dc cold4 find i(VS4) at=-40
meas dc hot4 find i(VS4) at=125
meas dc room4 find i(VS4) at=25
let drift_pct = 100*(hot1 - cold1)/room1
print drift_pct
let drift_pct = 100*(hot4 - cold4)/room4
print drift_pct
let room_ua = 1e6*room1
print room_ua
.endc
.end
