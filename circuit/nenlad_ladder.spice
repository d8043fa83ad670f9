* ----------------------------------------------------------------------------
* nenlad_ladder.spice  Input branch and four-peak Nagata ladder
* ----------------------------------------------------------------------------

.subckt nenlad_ladder VDD VSS PDG PDN PEAK1 PEAK2 PEAK3 PEAK4

* Supply switch
* Wide and short so that its on-resistance is under 1% of Rin at 2.0 V.
XMPD  NIN  PDG  VDD VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Input resistor, 739 kohm for Iin = 3.5 uA at 3.3 V
XRIN  NIN  TOP  VSS rhigh w=0.5u l=25.25u b=8

* Input device
* W/L of 3 keeps Vds less Vdsat of M1 at 80 mV or more at the top of the
* input span (fast, 3.6 V, 125 C). L matches the peak devices.
XM1   FOOT TOP  VSS VSS sg13_hv_nmos w=90u l=30u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u

* Ladder, R'1 to R'4 = 11.8, 23.3, 43.5 and 85.8 kohm
* Lengths come from the ngspice fit (tools/refine_ladder.py), which holds
* the peak step between 2.6 and 3.0 and every peak at 15% of ISUM or more.
XR1   TOP  T1   VSS rhigh w=0.5u l=3.56u b=0
XR2   T1   T2   VSS rhigh w=0.5u l=3.44u b=0
XR3   T2   T3   VSS rhigh w=0.5u l=6.14u b=0
XR4   T3   FOOT VSS rhigh w=0.5u l=12.96u b=0

* Peak devices, typical peaks at 14.3, 4.8, 1.82 and 0.68 uA
* L of 30 um holds the drain modulation of ISUM under 1% over 1.6 V at
* -40 C, where 10 um gave 2.1%. Widths are the fitted heights, raised 1.3%
* for IOUT = 1.00 uA at 3.3 V through the real mirror input.
XM2   PEAK1 T1   VSS VSS sg13_hv_nmos w=8.45u   l=30u ng=1  as=2.873p ad=2.873p ps=17.58u pd=17.58u
XM3   PEAK2 T2   VSS VSS sg13_hv_nmos w=43.28u  l=30u ng=4  as=11.47p ad=8.223p ps=67.04u pd=44.8u
XM4   PEAK3 T3   VSS VSS sg13_hv_nmos w=24.3u   l=30u ng=2  as=8.262p ad=4.617p ps=49.96u pd=25.06u
XM5   PEAK4 FOOT VSS VSS sg13_hv_nmos w=202u    l=30u ng=20 as=41.41p ad=38.38p ps=230.4u pd=209.6u

* Power-down pull-down on TOP
XMPDN TOP  PDN  VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire loads
XCNIN  NIN  VSS cparasitic c=10f
XCTOP  TOP  VSS cparasitic c=15f
XCT1   T1   VSS cparasitic c=5f
XCT2   T2   VSS cparasitic c=5f
XCT3   T3   VSS cparasitic c=5f
XCFOOT FOOT VSS cparasitic c=15f

.ends nenlad_ladder
