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

* Long devices hold the current with PD between the rails to about 2 uA. The
* PDB stage switches near 0.6 VDD and the ENN stage near 0.45 VDD, so the
* output stage breaks before it makes on both edges. Each long device has a
* short twin with its gate on its own source. The twin never conducts, but
* its leakage sets the diode-limited levels as a short input device would.
* Without the twins the levels move by up to 0.2 V, and the operating point
* at -40 C rests on the leakage of the long devices alone, where ngspice
* often fails to converge.

* PDB: VDD when enabled, |Vtp| above VSS in power-down
XMINPA  PDB      PD       VDD      VDD  sg13_hv_pmos  w=0.3u  l=3u     ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u    ; weak, PDB to VDD in 45 ns at ss 2.0 V
XMOFFPA PDB      VDD      VDD      VDD  sg13_hv_pmos  w=2u    l=0.4u   ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    ; twin, its leakage holds PDB at 0.91 V (ff, 3.6 V, 125 C)
XMDA    PDB_FOOT PDB_FOOT PDB      VDD  sg13_hv_pmos  w=4u    l=0.4u   ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    ; wide, PDB 0.89 V 5 us after PD at ss 2.0 V
XMINNA  PDB_FOOT PD       VSS      VSS  sg13_hv_nmos  w=0.3u  l=30u    ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u    ; a tenth of the XMINPA W/L, switch point near 0.6 VDD
XMOFFNA PDB_FOOT VSS      VSS      VSS  sg13_hv_nmos  w=2u    l=0.45u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    ; twin, leaks like a short input device

* ENN: VDD less Vtn when enabled, VSS in power-down
XMINPB  ENN_HEAD PD       VDD      VDD  sg13_hv_pmos  w=0.3u  l=8u     ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u    ; weak, switch point near 0.45 VDD
XMOFFPB ENN_HEAD VDD      VDD      VDD  sg13_hv_pmos  w=2u    l=0.4u   ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    ; twin, leaks like a short input device
XMDB    ENN_HEAD ENN_HEAD ENN      VSS  sg13_hv_nmos  w=2u    l=0.45u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    ; ENN at most 3.04 V at 3.6 V
XMINNB  ENN      PD       VSS      VSS  sg13_hv_nmos  w=0.3u  l=12u    ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u    ; long, ENN to VSS in 50 ns at ss 2.0 V
XMOFFNB ENN      VSS      VSS      VSS  sg13_hv_nmos  w=2u    l=0.45u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    ; twin, its leakage holds ENN at 2.99 V (ff, 3.6 V, 125 C)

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
