* ----------------------------------------------------------------------------
* nenlad_sinks.spice  Reference stack and four cascoded sinks
* ----------------------------------------------------------------------------

.subckt nenlad_sinks VSS PDN IREF IOUT1 IOUT2 IOUT3 IOUT4

* Reference stack
* Sooch stack with all gates on IREF. Each stack is two bottom units of
* 7u/14u (196 um2 together, for a pair sigma near 0.7% at IC 3 to 8) and two
* cascode units of 14u/7u (four times the bottom W/L). Every unit is one
* drawn finger with its own source and drain, and its own mismatch draw.
XMNB0A NB0   IREF VSS VSS sg13_hv_nmos w=7u  l=14u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNB0B NB0   IREF VSS VSS sg13_hv_nmos w=7u  l=14u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNC0A IREF  IREF NB0 VSS sg13_hv_nmos w=14u l=7u  ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMNC0B IREF  IREF NB0 VSS sg13_hv_nmos w=14u l=7u  ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* Output sinks, 1:1
* Same units as the reference stack.
XMNB1A NB1   IREF VSS VSS sg13_hv_nmos w=7u  l=14u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNB1B NB1   IREF VSS VSS sg13_hv_nmos w=7u  l=14u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNC1A IOUT1 IREF NB1 VSS sg13_hv_nmos w=14u l=7u  ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMNC1B IOUT1 IREF NB1 VSS sg13_hv_nmos w=14u l=7u  ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

XMNB2A NB2   IREF VSS VSS sg13_hv_nmos w=7u  l=14u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNB2B NB2   IREF VSS VSS sg13_hv_nmos w=7u  l=14u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNC2A IOUT2 IREF NB2 VSS sg13_hv_nmos w=14u l=7u  ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMNC2B IOUT2 IREF NB2 VSS sg13_hv_nmos w=14u l=7u  ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

XMNB3A NB3   IREF VSS VSS sg13_hv_nmos w=7u  l=14u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNB3B NB3   IREF VSS VSS sg13_hv_nmos w=7u  l=14u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNC3A IOUT3 IREF NB3 VSS sg13_hv_nmos w=14u l=7u  ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMNC3B IOUT3 IREF NB3 VSS sg13_hv_nmos w=14u l=7u  ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

XMNB4A NB4   IREF VSS VSS sg13_hv_nmos w=7u  l=14u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNB4B NB4   IREF VSS VSS sg13_hv_nmos w=7u  l=14u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNC4A IOUT4 IREF NB4 VSS sg13_hv_nmos w=14u l=7u  ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMNC4B IOUT4 IREF NB4 VSS sg13_hv_nmos w=14u l=7u  ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* Power-down pull-down on the gates
XMPDN  IREF  PDN  VSS VSS sg13_hv_nmos w=1u  l=2u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends nenlad_sinks
