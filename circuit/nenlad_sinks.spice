* ----------------------------------------------------------------------------
* nenlad_sinks.spice  Reference stack and four cascoded sinks
* ----------------------------------------------------------------------------

.subckt nenlad_sinks VSS PDN IREF IOUT1 IOUT2 IOUT3 IOUT4

* Reference stack
* Sooch stack with all gates on IREF. Each stack is two bottom units of
* 7u/28u (392 um2 together, for a pair sigma near 0.5%) and two cascode
* units of 10u/5u (eight times the bottom W/L). Every unit is one drawn
* finger with its own source and drain, and its own mismatch draw. The
* cascodes are narrow because each output's cascode gate-drain capacitance
* carries supply ripple straight into the output, 20 %/V at 1 MHz at slow
* with the 20u/5u units of before. The long bottom units keep the 8:1 ratio
* at that width.
*
* Each stack's cascodes sit in an isolated p-well with their body on NB.
* The hv models carry impact ionisation, and with the body on VSS the holes
* leave through the substrate while the drain keeps the electrons, so the
* output rises by up to 4 % from 0.6 V to 3.6 V. On NB the holes return
* through the bottom units, which must then stay saturated. The 8:1 ratio
* holds them at 0.12 V or more at -40 C, where 4:1 gave about 0.10 V and
* left 1.3 % of the rise.
*
* The n-well ring and nBuLay of every well are tied to IREF, the gate line of
* every cascode, so that each p-well junction (0.28 pF) lies between a
* cascode's gate and source, which move together. On VDD it would feed the
* supply ripple into NB, about 2 uA/V at 1 MHz. The price is the nBuLay to
* substrate leakage, which IREF loses, 2 nA at 125 C in the kit's diode model.
* The junctions are not placed here, because signoff's LVS takes no isolbox in
* a schematic. nenlad.wells adds them at the drawn sizes to the extraction
* that signoff/nenlad_wells.toml simulates, and every other run leaves them
* out.
XMNB0A NB0   IREF  VSS VSS sg13_hv_nmos w=7u  l=28u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNB0B NB0   IREF  VSS VSS sg13_hv_nmos w=7u  l=28u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNC0A IREF  IREF  NB0 NB0 sg13_hv_nmos w=10u l=5u  ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMNC0B IREF  IREF  NB0 NB0 sg13_hv_nmos w=10u l=5u  ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

* Gate-line filter
* The output stacks' bottom units hang on IREFF, a low-pass of IREF through
* a resistor that carries no DC current, with a MIM over the array. The same
* pole sets the settling after power-up and the rejection of ladder ripple,
* so the cap trades start-up at slow against supply rejection at slow.
* The cascodes stay on IREF. Their gates only set NB, and there the wells'
* junctions and the NB swing at power-up draw on IREF, not through the
* resistor.
XRF_1  IREF  RF_1  VSS rhigh w=0.5u l=45u b=0
XRF_2  RF_1  IREFF VSS rhigh w=0.5u l=45u b=0
XCF    IREFF VSS   cap_cmim w=56u l=56u

* Output sinks, 1:1
* Same units as the reference stack, bottom gates on IREFF and cascode
* gates on IREF.
XMNB1A NB1  IREFF VSS VSS sg13_hv_nmos w=7u  l=28u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNB1B NB1  IREFF VSS VSS sg13_hv_nmos w=7u  l=28u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNC1A IOUT1 IREF  NB1 NB1 sg13_hv_nmos w=10u l=5u  ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMNC1B IOUT1 IREF  NB1 NB1 sg13_hv_nmos w=10u l=5u  ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

XMNB2A NB2  IREFF VSS VSS sg13_hv_nmos w=7u  l=28u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNB2B NB2  IREFF VSS VSS sg13_hv_nmos w=7u  l=28u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNC2A IOUT2 IREF  NB2 NB2 sg13_hv_nmos w=10u l=5u  ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMNC2B IOUT2 IREF  NB2 NB2 sg13_hv_nmos w=10u l=5u  ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

XMNB3A NB3  IREFF VSS VSS sg13_hv_nmos w=7u  l=28u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNB3B NB3  IREFF VSS VSS sg13_hv_nmos w=7u  l=28u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNC3A IOUT3 IREF  NB3 NB3 sg13_hv_nmos w=10u l=5u  ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMNC3B IOUT3 IREF  NB3 NB3 sg13_hv_nmos w=10u l=5u  ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

XMNB4A NB4  IREFF VSS VSS sg13_hv_nmos w=7u  l=28u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNB4B NB4  IREFF VSS VSS sg13_hv_nmos w=7u  l=28u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNC4A IOUT4 IREF  NB4 NB4 sg13_hv_nmos w=10u l=5u  ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMNC4B IOUT4 IREF  NB4 NB4 sg13_hv_nmos w=10u l=5u  ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

* Power-down pull-downs on both gate lines
XMPDN  IREF  PDN  VSS VSS sg13_hv_nmos w=1u  l=2u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMPDNF IREFF PDN  VSS VSS sg13_hv_nmos w=1u  l=2u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends nenlad_sinks
