* ----------------------------------------------------------------------------
* nenlad_mirror.spice  Cascoded PMOS mirror with peak-drain cascode
* ----------------------------------------------------------------------------

.subckt nenlad_mirror VDD VSS PDB PDG ISUM IREF

* Input stack
* Sooch stack with both gates on GATE, so the cascode drop tracks Vdsat at
* every corner with no bias branch and no I*R drop. The cascode has four
* times the W/L of the bottom device.
XMPB0 NP0  GATE VDD VDD sg13_hv_pmos w=30u l=5u   ng=2 as=10.2p ad=5.7p  ps=61.36u pd=30.76u
XMPC0 GATE GATE NP0 VDD sg13_hv_pmos w=60u l=2.5u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u

* Output stack, 1:1
XMPB1 NP1  GATE VDD VDD sg13_hv_pmos w=30u l=5u   ng=2 as=10.2p ad=5.7p  ps=61.36u pd=30.76u
XMPC1 IREF GATE NP1 VDD sg13_hv_pmos w=60u l=2.5u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u

* Power-down pull-up on the gates
XMPU  GATE PDB  VDD VDD sg13_hv_pmos w=1u  l=2u   ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* Peak-drain cascode
* GATE rides on VDD as the diode's node. Without this device the drains of
* M2 to M5 (some 0.3 pF) sat on it, and their capacitive current was copied
* to IREF, 49 %/V of output at 100 kHz. ISUM now sits one Vgs below CASB,
* 0.40 V at slow 2.0 V -40 C and 1.05 V at fast 3.6 V, and leaves the
* cascode 0.78 V of Vds at slow 2.0 V -40 C. Narrow, because its own drain
* capacitance lands on GATE.
XMCAS GATE CASB ISUM VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Cascode bias
* A long diode fed from VDD through 1.46 Mohm of rhigh, switched off with the
* input branch by PDG. In strong inversion its Vgs less the cascode's sets
* ISUM, and 0.4 to 2.6 uA over the corners keeps CASB 1.23 to 1.95 V. The
* switch is short because it passes the current of a resistor.
XMPS  NSW  PDG  VDD VDD sg13_hv_pmos w=1u  l=1u   ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XRB_1 NSW  RB_1 VSS rhigh w=0.5u l=50u b=0
XRB_2 RB_1 RB_2 VSS rhigh w=0.5u l=50u b=0
XRB_3 RB_2 RB_3 VSS rhigh w=0.5u l=50u b=0
XRB_4 RB_3 RB_4 VSS rhigh w=0.5u l=50u b=0
XRB_5 RB_4 RB_5 VSS rhigh w=0.5u l=50u b=0
XRB_6 RB_5 RB_6 VSS rhigh w=0.5u l=50u b=0
XRB_7 RB_6 RB_7 VSS rhigh w=0.5u l=50u b=0
XRB_8 RB_7 RB_8 VSS rhigh w=0.5u l=50u b=0
XRB_9 RB_8 CASB VSS rhigh w=0.5u l=50u b=0
XMCB  CASB CASB VSS VSS sg13_hv_nmos w=1u  l=40u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends nenlad_mirror
