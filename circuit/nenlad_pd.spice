* ----------------------------------------------------------------------------
* nenlad_pd.spice  Power-down buffer within the gate rating
* ----------------------------------------------------------------------------

* No gate of the buffer sits on the PD pin. The pin reaches the enabled-state
* pull-ups through a resistor onto PULLUP, which two PMOS diodes hold within
* about two thresholds of VDD, and the power-down pull-downs through an NMOS
* pass whose gate sits one diode below VDD. At 2.0 V the clamp is off and
* PULLUP swings to VSS, so the enabled state keeps its full drive at the slow
* corner. With PD low the clamp carries up to 1 uA at 3.6 V from VDD into
* the pin. Every node that a rail-referenced gate could pull to the far rail
* sits behind a diode or a cascode.

.subckt nenlad_pd VDD VSS PD PDB PDG PDN

* ----------------------------------------------------------------------------
* Bias levels
* ----------------------------------------------------------------------------

* One diode stack, a few nanoamps at 3.6 V
XMBH    BIAS_HIGH    BIAS_HIGH    VDD          VDD  sg13_hv_pmos  w=1u    l=3u    ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; carries the clamp current too, BIAS_HIGH 2.6 V enabled at 3.6 V
XMB2    BIAS_CASC    BIAS_CASC    BIAS_HIGH    VDD  sg13_hv_pmos  w=0.3u  l=50u   ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; long, stack under 25 nA at fast 3.6 V 125 C
XMB3    BIAS_CASC    BIAS_CASC    BIAS_LOW     VSS  sg13_hv_nmos  w=0.3u  l=50u   ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; BIAS_CASC two diodes above VSS, PMOS cascode gates
XMBL    BIAS_LOW     BIAS_LOW     VSS          VSS  sg13_hv_nmos  w=0.3u  l=50u   ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; reference of the PD_LOW leak

* Start-up levels
* BIAS_HIGH starts near VDD and BIAS_LOW near VSS, so that at -40 C, where
* the stack runs at femtoamps, both already sit where the logic needs them.
XCBH    VDD          BIAS_HIGH    VDD          VDD  sg13_hv_pmos  w=4u    l=4u    ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; couples BIAS_HIGH to VDD
XCBL    VSS          BIAS_LOW     VSS          VSS  sg13_hv_nmos  w=4u    l=4u    ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; couples BIAS_LOW to VSS

* ----------------------------------------------------------------------------
* PD input
* ----------------------------------------------------------------------------

* Pull-up gate line, five segments of 408 kohm
XRPU_1   PD           RPU_1        VSS  rhigh  w=0.5u l=150u b=0
XRPU_2   RPU_1        RPU_2        VSS  rhigh  w=0.5u l=150u b=0
XRPU_3   RPU_2        RPU_3        VSS  rhigh  w=0.5u l=150u b=0
XRPU_4   RPU_3        RPU_4        VSS  rhigh  w=0.5u l=150u b=0
XRPU_5   RPU_4        PULLUP       VSS  rhigh  w=0.5u l=150u b=0
XMCL    PULLUP       PULLUP       BIAS_HIGH    VDD  sg13_hv_pmos  w=1u    l=1u    ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; with XMBH holds PULLUP within 2.3 V of VDD

* Low-side copy of PD
* The leak keeps PD_LOW a threshold below BIAS_HIGH. Without it the pass would
* creep PD_LOW up to PD in power-down at -40 C. Its gate is on VSS, not on a
* stack level: a leak that followed the femtoamp stack at -40 C and 2.0 V left
* ngspice's DC solution failing and the macro's core in a false state.
XMNP    PD_LOW       BIAS_HIGH    PD           VSS  sg13_hv_nmos  w=0.3u  l=1u    ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; passes a PD low fully
XMNL    PD_LOW       VSS          VSS          VSS  sg13_hv_nmos  w=0.3u  l=100u  ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; off, its leakage a hundredth of the pass at equal VGS

* ----------------------------------------------------------------------------
* First stage, PDB and ENN
* ----------------------------------------------------------------------------

* Both inverters are ratioed, because PULLUP stays at the clamp until PD rises
* past it. Long pull-ups hold the current through each to about 2 uA while PD
* crosses between the rails at 3.6 V. ENN switches at a lower PD than PDB, so
* on either edge the output stage turns one half off before the other on.

* PDB: VDD when enabled, a diode above VSS in power-down
XMPB    PDB          PULLUP       VDD          VDD  sg13_hv_pmos  w=1u    l=10u   ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; long, limits the current while PD crosses the rails
XMDA    PDB_FOOT     PDB_FOOT     PDB          VDD  sg13_hv_pmos  w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; PDB at least 0.89 V in power-down at 3.6 V
XMNC    PDB_FOOT     BIAS_HIGH    PDB_CASC     VSS  sg13_hv_nmos  w=1u    l=0.6u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; holds XMNB drain under BIAS_HIGH
XMNB    PDB_CASC     PD_LOW       VSS          VSS  sg13_hv_nmos  w=0.3u  l=4u    ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; PDB switches after ENN on a rising PD

* ENN: a diode below VDD when enabled, VSS in power-down
XMPE    ENN_UP       PULLUP       VDD          VDD  sg13_hv_pmos  w=0.5u  l=20u   ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   ; longer still, ENN switches first on a rising PD, last on a falling one
XMPEC   ENN_HEAD     BIAS_CASC    ENN_UP       VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; holds XMPE drain above BIAS_CASC
XMDB    ENN_HEAD     ENN_HEAD     ENN          VSS  sg13_hv_nmos  w=2u    l=0.6u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; ENN at most 3.05 V at 3.6 V
XMNE    ENN          PD_LOW       VSS          VSS  sg13_hv_nmos  w=0.3u  l=1u    ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; strong against XMPE

* ----------------------------------------------------------------------------
* Output stage, gates on PDB and ENN
* ----------------------------------------------------------------------------

* PDG: a diode above VSS when enabled, VDD in power-down
XMPC1   PDG          PDB          VDD          VDD  sg13_hv_pmos  w=1u    l=2u    ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; slow PDG edge, small supply spike from the MPD gate
XMDC    PDG_FOOT     PDG_FOOT     PDG          VDD  sg13_hv_pmos  w=8u    l=0.5u  ng=1  as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   ; wide, PDG within 0.9 V of VSS
XMNCC   PDG_FOOT     BIAS_HIGH    PDG_CASC     VSS  sg13_hv_nmos  w=1u    l=0.6u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; holds XMNC1 drain under BIAS_HIGH
XMNC1   PDG_CASC     ENN          VSS          VSS  sg13_hv_nmos  w=1u    l=2u    ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; slow PDG edge, source on VSS for the full ENN drive

* PDN: VSS when enabled, a diode below VDD in power-down
XMPC2   PDN_UP       PDB          VDD          VDD  sg13_hv_pmos  w=1u    l=2u    ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; source on VDD for the full PDB drive
XMPCC   PDN_HEAD     BIAS_CASC    PDN_UP       VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; holds XMPC2 drain above BIAS_CASC
XMDD    PDN_HEAD     PDN_HEAD     PDN          VSS  sg13_hv_nmos  w=4u    l=0.6u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; PDN at most 3.03 V in power-down
XMNC2   PDN          ENN          VSS          VSS  sg13_hv_nmos  w=1u    l=2u    ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; holds two pull-down gates at VSS

.ends nenlad_pd
