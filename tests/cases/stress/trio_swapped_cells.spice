* ----------------------------------------------------------------------------
* trio_swapped_cells.spice  Trio cell with drain and source named swapped
* ----------------------------------------------------------------------------

.subckt nenlad_trio VDD VSS
XMN1     sn   gn   dn   VSS  sg13_hv_nmos  w=1u l=0.45u ng=1 as=0.34p ad=0.34p
+                                          ps=2.68u pd=2.68u
XMP1     vdd  gp   dp   Vdd  SG13_HV_PMOS  w=1u l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMINX    dn   VDD  VSS  VSS  sg13_hv_nmos  w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCWIRE   dn   VSS  cparasitic c=2f
.ends nenlad_trio
