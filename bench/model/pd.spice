* NENLAD model bench, PD buffer block
* ----------------------------------------------------------------------------
* pd.spice  Enabled PDG level of nenlad_pd over the macro's supply ramp
* ----------------------------------------------------------------------------
* Included after the corner's header and cells. The supply follows the
* macro run, so the diode-limited PDG level has the same history.

VSUP SUP 0 PWL(0 0 10u 2.0 200u 2.0 1.2m 3.6)
RSUP SUP VDD 10
RPD  PD  0 10k

XPD VDD 0 PD PDB PDG PDN nenlad_pd

* MPD gate and wire
XMPD VDD PDG VDD VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XCPDG PDG 0 cparasitic c=10f

.control
set wr_singlescale
set wr_vecnames
tran 2u 1.2m
wrdata pd.txt v(VDD) v(PDG)
.endc
