* NENLAD model bench, mirror block
* ----------------------------------------------------------------------------
* mirror.spice  nenlad_mirror over input current and output voltage
* ----------------------------------------------------------------------------
* Included after the corner's header and cells. Every mirror voltage is
* taken from VDD, so one supply serves the whole span.

* Supply and drive
VDD  VDD  0 DC {supply_v}
VPDB PDB  0 DC {supply_v}
VPDG PDG  0 DC 0
ISUM ISUMS 0 DC 1u
VIN  ISUM ISUMS 0
VOUT IREF 0 DC 1

XMIRROR VDD 0 PDB PDG ISUM IREF nenlad_mirror

.control
set wr_singlescale
set wr_vecnames

* Output voltage inner, input current outer
dc VOUT 0.2 3.2 0.05 ISUM 0.3u 3u 0.1u
wrdata mirror.txt i(VIN) v(ISUM) v(xmirror.gate) i(VOUT)

* Peak-drain level over the supply at 1 uA
dc VDD 1.9 3.7 0.05
wrdata mirror_supply.txt v(VDD) v(ISUM)
.endc
