* NENLAD ladder drain modulation bench
* ----------------------------------------------------------------------------
* ladder_drain.spice  Peak sum as the ISUM node sweeps
* ----------------------------------------------------------------------------

* Supply and PD
* Power-up, then a slow ramp of ISUM in place of a DC sweep, whose first
* operating point can settle in the off state.
VSUP SUP 0 PWL(0 0 10u {vdd})
RSUP SUP VDD 10
RPD PD 0 10k

* Ladder with its own power-down drive
XPD     VDD 0 PD PDB PDG PDN nenlad_pd
XLADDER VDD 0 PDG PDN P1 P2 P3 P4 nenlad_ladder

* ISUM forced from 0.3 to 1.2 V with VDD fixed
* The peak-drain cascode holds ISUM one Vgs below its bias, 0.40 V at slow
* 2.0 V -40 C and 1.05 V at fast 3.6 V. The sweep covers that travel.
VISUM S 0 PWL(0 0.3 200u 0.3 2.2m 1.2)
VP1 S P1 0
VP2 S P2 0
VP3 S P3 0
VP4 S P4 0
XCP PDB 0 cparasitic c=10f

.save i(VP1) i(VP2) i(VP3) i(VP4)
.tran 5u 2.2m

.control
run
let isum = i(VP1) + i(VP2) + i(VP3) + i(VP4)
meas tran top max isum from=200u to=2.2m
meas tran bottom min isum from=200u to=2.2m
meas tran middle avg isum from=200u to=2.2m
let drain_shift_pct = 100*(top - bottom)/middle
print drain_shift_pct
meas tran at_low find isum at=200u
meas tran at_high find isum at=2.2m
let isum_low_ua = 1e6*at_low
print isum_low_ua
.endc
.end
