* ----------------------------------------------------------------------------
* nenlad_sinks.spice  Reference stack and four cascoded sinks
* ----------------------------------------------------------------------------

.subckt nenlad_sinks VSS PDN IREF IOUT1 IOUT2 IOUT3 IOUT4

* Reference stack
* Sooch stack with both gates on IREF. Bottom devices are 196 um2 each for a
* pair sigma near 0.7% at IC 3 to 8. The cascode has four times their W/L.
XMNB0 NB0   IREF VSS VSS sg13_hv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMNC0 IREF  IREF NB0 VSS sg13_hv_nmos w=28u l=7u  ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u

* Output sinks, 1:1
XMNB1 NB1   IREF VSS VSS sg13_hv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMNC1 IOUT1 IREF NB1 VSS sg13_hv_nmos w=28u l=7u  ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMNB2 NB2   IREF VSS VSS sg13_hv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMNC2 IOUT2 IREF NB2 VSS sg13_hv_nmos w=28u l=7u  ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMNB3 NB3   IREF VSS VSS sg13_hv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMNC3 IOUT3 IREF NB3 VSS sg13_hv_nmos w=28u l=7u  ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMNB4 NB4   IREF VSS VSS sg13_hv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMNC4 IOUT4 IREF NB4 VSS sg13_hv_nmos w=28u l=7u  ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u

* Power-down pull-down on the gates
XMPDN IREF  PDN  VSS VSS sg13_hv_nmos w=1u  l=2u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire loads
* The gate line runs past all five stacks.
XCIREF IREF VSS cparasitic c=40f
XCNB0  NB0  VSS cparasitic c=5f
XCNB1  NB1  VSS cparasitic c=5f
XCNB2  NB2  VSS cparasitic c=5f
XCNB3  NB3  VSS cparasitic c=5f
XCNB4  NB4  VSS cparasitic c=5f

.ends nenlad_sinks
