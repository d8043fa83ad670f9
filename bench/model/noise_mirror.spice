* NENLAD model bench, mirror noise
* ----------------------------------------------------------------------------
* noise_mirror.spice  Output current noise of nenlad_mirror
* ----------------------------------------------------------------------------
* Included after the corner's header and cells, with vdd_v, isum_a and
* iref_v set.

* Supply and noiseless input current
VDD  VDD  0 DC {vdd_v}
VPDB PDB  0 DC {vdd_v}
VPDG PDG  0 DC 0
ISUM ISUM 0 DC {isum_a} AC 1

* Output held at the reference stack level
VOUT   HOLD 0    DC {iref_v}
VSENSE IREF HOLD 0

XMIRROR VDD 0 PDB PDG ISUM IREF nenlad_mirror

* Noiseless current sense, 1 V per A
HSENSE SENSE 0 VSENSE 1

.control
set wr_singlescale
set wr_vecnames
op
let sense_current = i(VSENSE)
print sense_current
noise v(SENSE) ISUM dec 20 1 100k
print onoise_total
setplot noise1
wrdata noise_mirror.txt onoise_spectrum
.endc
