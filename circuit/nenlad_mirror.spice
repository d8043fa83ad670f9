* ----------------------------------------------------------------------------
* nenlad_mirror.spice  Cascoded PMOS mirror, ISUM to IREF
* ----------------------------------------------------------------------------

.subckt nenlad_mirror VDD PDB ISUM IREF

* Input stack
* Sooch stack with both gates on ISUM, so the cascode drop tracks Vdsat at
* every corner with no bias branch and no I*R drop. The cascode has four
* times the W/L of the bottom device.
XMPB0 NP0  ISUM VDD VDD sg13_hv_pmos w=30u l=5u   ng=2 as=10.2p ad=5.7p  ps=61.36u pd=30.76u
XMPC0 ISUM ISUM NP0 VDD sg13_hv_pmos w=60u l=2.5u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u

* Output stack, 1:1
XMPB1 NP1  ISUM VDD VDD sg13_hv_pmos w=30u l=5u   ng=2 as=10.2p ad=5.7p  ps=61.36u pd=30.76u
XMPC1 IREF ISUM NP1 VDD sg13_hv_pmos w=60u l=2.5u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u

* Power-down pull-up on the gates
XMPU  ISUM PDB  VDD VDD sg13_hv_pmos w=1u  l=2u   ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* Wire loads
XCISUM ISUM VDD cparasitic c=10f
XCNP0  NP0  VDD cparasitic c=5f
XCNP1  NP1  VDD cparasitic c=5f

.ends nenlad_mirror
