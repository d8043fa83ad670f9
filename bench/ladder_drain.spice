* NENLAD ladder drain modulation bench
* ----------------------------------------------------------------------------
* ladder_drain.spice  Peak sum as the ISUM node sweeps
* ----------------------------------------------------------------------------

* Supply and PD
VSUP SUP 0 {vdd}
RSUP SUP VDD 10
RPD PD 0 10k

* Ladder with its own power-down drive
XPD     VDD 0 PD PDB PDG PDN nenlad_pd
XLADDER VDD 0 PDG PDN P1 P2 P3 P4 nenlad_ladder

* ISUM forced from 0.8 to 2.4 V with VDD fixed
VISUM S 0 0.8
VP1 S P1 0
VP2 S P2 0
VP3 S P3 0
VP4 S P4 0
XCP PDB 0 cparasitic c=10f

.save i(VP1) i(VP2) i(VP3) i(VP4)
.dc VISUM 0.8 2.4 0.02

.control
run
let isum = i(VP1) + i(VP2) + i(VP3) + i(VP4)
meas dc top max isum
meas dc bottom min isum
meas dc middle avg isum
let drain_shift_pct = 100*(top - bottom)/middle
print drain_shift_pct
meas dc at_low find isum at=0.8
meas dc at_high find isum at=2.4
let isum_low_ua = 1e6*at_low
print isum_low_ua
.endc
.end
