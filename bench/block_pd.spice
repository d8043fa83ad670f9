* NENLAD PD buffer block bench
* ----------------------------------------------------------------------------
* block_pd.spice  nenlad_pd levels, load stress and edge delays
* ----------------------------------------------------------------------------

.include circuit/nenlad_pd.spice

* Supply and PD
* The first cycle has 100 ns edges and holds each state for 1 ms before its
* levels are read; at -40 C the diode-limited levels still creep after that,
* and the stress row judges them at their DC operating point. Two more cycles
* follow with 1 us and 1 ms edges for the gate voltages during each edge.
VSUP SUP 0 PWL(0 0 10u {vdd})
RSUP SUP VDD 10
VPDS PDS 0 PWL(0 0 1m 0 1.0001m {vdd} 2m {vdd} 2.0001m 0
+              2.5m 0 2.501m {vdd} 3.5m {vdd} 3.501m 0
+              4m 0 5m {vdd} 5.5m {vdd} 6.5m 0)
RPD PDS PD 10k

* Buffer
XDUT VDD 0 PD PDB PDG PDN nenlad_pd

* Next stage
* Same devices as MPD, the mirror pull-up and the two pull-downs. Each drain
* sits on its source, so each load is its gate alone.
XMPD   VDD PDG VDD VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
XMPU   VDD PDB VDD VDD sg13_hv_pmos w=1u  l=2u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMPDNT 0   PDN 0   0   sg13_hv_nmos w=1u  l=2u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMPDNS 0   PDN 0   0   sg13_hv_nmos w=1u  l=2u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* Wire loads between blocks
XCPDG PDG 0 cparasitic c=10f
XCPDB PDB 0 cparasitic c=10f
XCPDN PDN 0 cparasitic c=15f

.save v(VDD) v(PD) v(PDB) v(PDG) v(PDN)
+ v(xdut.BIAS_HIGH) v(xdut.BIAS_CASC) v(xdut.BIAS_LOW) v(xdut.PULLUP) v(xdut.PD_LOW) v(xdut.PDB_FOOT) v(xdut.PDB_CASC)
+ v(xdut.ENN_UP) v(xdut.ENN_HEAD) v(xdut.ENN) v(xdut.PDG_FOOT) v(xdut.PDG_CASC) v(xdut.PDN_UP) v(xdut.PDN_HEAD)
.tran 1u 7m

.control
run
set filetype=ascii
write block_pd.raw
.endc
.end
