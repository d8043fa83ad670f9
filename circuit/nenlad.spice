* ----------------------------------------------------------------------------
* nenlad.spice  NENLAD top level
* ----------------------------------------------------------------------------

.subckt nenlad VDD VSS PD IOUT1 IOUT2 IOUT3 IOUT4

* Blocks
XPD     VDD VSS PD   PDB  PDG  PDN  nenlad_pd
XLADDER VDD VSS PDG  PDN  ISUM ISUM ISUM ISUM nenlad_ladder
XMIRROR VDD VSS PDB PDG ISUM IREF nenlad_mirror
XSINKS  VSS PDN IREF IOUT1 IOUT2 IOUT3 IOUT4 nenlad_sinks

* Wire loads between blocks
XCISUM ISUM VSS cparasitic c=20f
XCIREF IREF VSS cparasitic c=20f
XCPDG  PDG  VSS cparasitic c=10f
XCPDB  PDB  VSS cparasitic c=10f
XCPDN  PDN  VSS cparasitic c=15f

.ends nenlad
