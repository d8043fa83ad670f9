* NENLAD ladder block bench
* ----------------------------------------------------------------------------
* block_ladder.spice  Peak sum of the ladder over the supply
* ----------------------------------------------------------------------------

.include circuit/nenlad_mirror.spice

* Supply and drive
* PDG sits at the PD buffer's enabled level, |Vtp| above VSS. A slow ramp
* after power-up takes the place of a DC sweep, whose first operating point
* can settle in the off state.
VSUP SUP 0 PWL(0 0 10u 2.0 200u 2.0 2.2m 3.6)
RSUP SUP VDD 10
VPDG PDGS 0 DC 0.9
RPDG PDGS PDG 10k
RPDN PDN 0 10k
RPDB PDB VDD 10k

* Ladder, loaded by the mirror input and the mirror copy
XLADDER VDD 0 PDG PDN P1 P2 P3 P4 nenlad_ladder
VP1 ISUM P1 0
VP2 ISUM P2 0
VP3 ISUM P3 0
VP4 ISUM P4 0
XMIRROR VDD 0 PDB PDG ISUM IREF nenlad_mirror
VREF IREF 0 DC 1.0

.save i(VP1) i(VP2) i(VP3) i(VP4) v(XLADDER.FOOT) v(XLADDER.TOP) v(VDD)
.tran 5u 2.2m

.control
run
let isum = i(VP1) + i(VP2) + i(VP3) + i(VP4)
let iin = (v(XLADDER.TOP) - v(XLADDER.FOOT))

* Peak sum over the supply
meas tran top max isum from=200u to=2.2m
meas tran bottom min isum from=200u to=2.2m
meas tran middle avg isum from=200u to=2.2m
let ladder_ripple_pct = 100*(top - bottom)/middle
print ladder_ripple_pct
let isum_ua = 1e6*middle
print isum_ua

* Peak shares at the ends of the sweep
meas tran share1_low find i(VP1) at=200u
meas tran share4_low find i(VP4) at=200u
meas tran share1_high find i(VP1) at=2.2m
meas tran share4_high find i(VP4) at=2.2m
let peak1_low_pct = 100*share1_low/middle
let peak4_high_pct = 100*share4_high/middle
print peak1_low_pct
print peak4_high_pct

* M1 drain at both ends
meas tran foot_low_v find v(XLADDER.FOOT) at=200u
meas tran foot_high_v find v(XLADDER.FOOT) at=2.2m
print foot_low_v
print foot_high_v
.endc
.end
