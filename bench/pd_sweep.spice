* NENLAD PD sweep bench
* ----------------------------------------------------------------------------
* pd_sweep.spice  Supply current as PD ramps slowly
* ----------------------------------------------------------------------------

.include circuit/nenlad.spice
.include bench/load.spice

* Supply and PD
* PD ramps from 0 to VDD and back in 1 ms each way after power-up. At that
* rate the ramp itself adds only nanoamps of charging current, so the peak is
* the static current at the worst PD level, or the macro's own wake-up.
VSUP SUP 0 PWL(0 0 10u {vdd})
RSUP SUP VDD 10
VPDS PDS 0 PWL(0 0 200u 0 1.2m {vdd} 1.4m {vdd} 2.4m 0)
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

.save i(VSUP)
.tran 5u 2.6m

.control
run

* Supply current over the sweep
let isupply = -i(VSUP)
meas tran peak max isupply from=200u to=2.6m
meas tran low avg isupply from=150u to=200u
meas tran high avg isupply from=1.3m to=1.4m
let peak_supply_ua = 1e6*peak
print peak_supply_ua
let low_supply_ua = 1e6*low
print low_supply_ua
let high_supply_ua = 1e6*high
print high_supply_ua
.endc
.end
