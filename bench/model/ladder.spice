* NENLAD model bench, ladder block
* ----------------------------------------------------------------------------
* ladder.spice  Input branch, taps and peak currents of nenlad_ladder
* ----------------------------------------------------------------------------
* Included after the corner's header and cells, with pdg_v and drain_v set.

* Supply, PD drive and peak drains
VDD  VDD   0 DC 2.8
VPDG PDG   0 DC {pdg_v}
VPDN PDN   0 DC 0
VD   PEAKS 0 DC {drain_v}
VP1  PEAKS P1 0
VP2  PEAKS P2 0
VP3  PEAKS P3 0
VP4  PEAKS P4 0

XLADDER VDD 0 PDG PDN P1 P2 P3 P4 nenlad_ladder

.control
set wr_singlescale
set wr_vecnames

* Peak drains at mid supply
dc VD 0.25 3.4 0.05
wrdata ladder_drain.txt i(VP1) i(VP2) i(VP3) i(VP4)

* Supply sweep at the enabled PDG level
dc VDD 1.9 3.7 0.05
wrdata ladder_supply.txt v(VDD) v(PDG) v(xladder.nin) v(xladder.top) v(xladder.t1) v(xladder.t2) v(xladder.t3) v(xladder.foot) i(VDD) i(VP1) i(VP2) i(VP3) i(VP4)

* Supply switch at a second gate level
alter VPDG dc = 0
dc VDD 1.9 3.7 0.05
wrdata ladder_switch.txt v(VDD) v(PDG) v(xladder.nin) i(VDD)
.endc
