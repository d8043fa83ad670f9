* NENLAD start-up bench
* ----------------------------------------------------------------------------
* startup.spice  Settling after a 10 us supply ramp
* ----------------------------------------------------------------------------

.include circuit/nenlad.spice
.include bench/load.spice

* Supply and PD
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

.save i(VS1) i(VS2) i(VS3) i(VS4)

* Steps of at most 0.25 us
* The settling at slow is a tail of a few percent, which coarser steps read
* low. With the well junctions in, slow read 1.31 % with steps of 1 us,
* 1.48 % with 0.5 us and 1.54 % with 0.25 and with 0.1 us.
.tran 1u 300u 0 0.25u

.control
run

* Final values
* The final value is the mean of 250 to 300 us. Its two halves are compared
* so that a run still drifting there reads as a failure of startup_final.
meas tran fin1 avg i(VS1) from=250u to=300u
meas tran fin2 avg i(VS2) from=250u to=300u
meas tran fin3 avg i(VS3) from=250u to=300u
meas tran fin4 avg i(VS4) from=250u to=300u
meas tran early1 avg i(VS1) from=250u to=275u
meas tran early2 avg i(VS2) from=250u to=275u
meas tran early3 avg i(VS3) from=250u to=275u
meas tran early4 avg i(VS4) from=250u to=275u
meas tran late1 avg i(VS1) from=275u to=300u
meas tran late2 avg i(VS2) from=275u to=300u
meas tran late3 avg i(VS3) from=275u to=300u
meas tran late4 avg i(VS4) from=275u to=300u

* Outputs from 50 us after the ramp
* The worst distance over 60 to 300 us is taken, so that an overshoot after
* 60 us counts as well.
let dev1 = abs(i(VS1) - fin1)
let dev2 = abs(i(VS2) - fin2)
let dev3 = abs(i(VS3) - fin3)
let dev4 = abs(i(VS4) - fin4)
meas tran worst1 max dev1 from=60u to=300u
meas tran worst2 max dev2 from=60u to=300u
meas tran worst3 max dev3 from=60u to=300u
meas tran worst4 max dev4 from=60u to=300u

let settle_pct = 100*worst1/fin1
print settle_pct
let settle_pct = 100*worst2/fin2
print settle_pct
let settle_pct = 100*worst3/fin3
print settle_pct
let settle_pct = 100*worst4/fin4
print settle_pct

let final_drift_pct = 100*abs(late1 - early1)/fin1
print final_drift_pct
let final_drift_pct = 100*abs(late2 - early2)/fin2
print final_drift_pct
let final_drift_pct = 100*abs(late3 - early3)/fin3
print final_drift_pct
let final_drift_pct = 100*abs(late4 - early4)/fin4
print final_drift_pct
.endc
.end
