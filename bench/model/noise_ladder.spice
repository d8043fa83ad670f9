* NENLAD model bench, ladder noise
* ----------------------------------------------------------------------------
* noise_ladder.spice  Peak-sum current noise of nenlad_ladder
* ----------------------------------------------------------------------------
* Included after the corner's header and cells, with vdd_v, pdg_v and
* drain_v set.

* Supply, PD drive and tied peak drains
VDD    VDD   0 DC {vdd_v} AC 1
VPDG   PDG   0 DC {pdg_v}
VPDN   PDN   0 DC 0
VD     PEAKS 0 DC {drain_v}
VSENSE PEAKS SUM 0

XLADDER VDD 0 PDG PDN SUM SUM SUM SUM nenlad_ladder

* Noiseless current sense, 1 V per A
HSENSE SENSE 0 VSENSE 1

.control
set wr_singlescale
set wr_vecnames
op
let sense_current = i(VSENSE)
print sense_current
noise v(SENSE) VDD dec 20 1 100k
print onoise_total
setplot noise1
wrdata noise_ladder.txt onoise_spectrum
.endc
