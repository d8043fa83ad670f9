* ----------------------------------------------------------------------------
* nenlad_pd.spice  Power-down buffer with limited gate drive
* ----------------------------------------------------------------------------

* Every limited level is one diode-connected device whose body sits on the far
* rail (PMOS to VDD, NMOS to VSS). Its body effect grows with VDD, so the drop
* is largest at 3.6 V where the gates need it, and a single diode still passes
* the edge current at 2.0 V and -40 C, where two in series hang at 2 Vth.

.subckt nenlad_pd VDD VSS PD PDB PDG PDN

* ----------------------------------------------------------------------------
* Input stage, gates on PD
* ----------------------------------------------------------------------------

* PDB: VDD when enabled, |Vtp| above VSS in power-down
XMINPA  PDB      PD       VDD      VDD  sg13_hv_pmos  w=2u    l=0.4u   ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    ; PDB to VDD in 20 ns
XMDA    PDB_FOOT PDB_FOOT PDB      VDD  sg13_hv_pmos  w=4u    l=0.4u   ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    ; wide, PDB 0.89 V 5 us after PD at ss 2.0 V
XMINNA  PDB_FOOT PD       VSS      VSS  sg13_hv_nmos  w=2u    l=0.45u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    ; full-swing gate, small is enough

* ENN: VDD less Vtn when enabled, VSS in power-down
XMINPB  ENN_HEAD PD       VDD      VDD  sg13_hv_pmos  w=2u    l=0.4u   ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    ; full-swing gate, small is enough
XMDB    ENN_HEAD ENN_HEAD ENN      VSS  sg13_hv_nmos  w=2u    l=0.45u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    ; ENN at most 3.04 V at 3.6 V
XMINNB  ENN      PD       VSS      VSS  sg13_hv_nmos  w=2u    l=0.45u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    ; ENN load is two small gates

* ----------------------------------------------------------------------------
* Output stage, gates on PDB and ENN
* ----------------------------------------------------------------------------

* PDG: |Vtp| above VSS when enabled, VDD in power-down
XMPC1   PDG      PDB      VDD      VDD  sg13_hv_pmos  w=4u    l=0.4u   ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    ; PDG to VDD in 25 ns at ss 2.0 V
XMDC    PDG_FOOT PDG_FOOT PDG      VDD  sg13_hv_pmos  w=8u    l=0.4u   ng=1  as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   ; wide, PDG 0.90 V 5 us after PD at ss 2.0 V
XMNC1   PDG_FOOT ENN      VSS      VSS  sg13_hv_nmos  w=4u    l=0.45u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    ; source on VSS for the full ENN drive

* PDN: VSS when enabled, VDD less Vtn in power-down
XMPC2   PDN_HEAD PDB      VDD      VDD  sg13_hv_pmos  w=4u    l=0.4u   ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    ; source on VDD for the full PDB drive
XMDD    PDN_HEAD PDN_HEAD PDN      VSS  sg13_hv_nmos  w=4u    l=0.45u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    ; PDN 1.28 V 5 us after PD at ss 2.0 V
XMNC2   PDN      ENN      VSS      VSS  sg13_hv_nmos  w=4u    l=0.45u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    ; holds two pull-down gates at VSS

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

XCENN   ENN      VSS  cparasitic  c=3f    ; to both output stages
XCPDBF  PDB_FOOT VSS  cparasitic  c=1f
XCENNH  ENN_HEAD VSS  cparasitic  c=1f
XCPDGF  PDG_FOOT VSS  cparasitic  c=1f
XCPDNH  PDN_HEAD VSS  cparasitic  c=1f

.ends nenlad_pd
