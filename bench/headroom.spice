* NENLAD headroom bench
* ----------------------------------------------------------------------------
* headroom.spice  Saturation margins and sink gm/ID
* ----------------------------------------------------------------------------
* Typed out by tools/headroom_deck.py; edit that script, not this deck.

.include circuit/nenlad.spice
.include bench/load.spice

* Supply and PD
VSUP SUP 0 PWL(0 0 10u {vdd})
RSUP SUP VDD 10
RPD PD 0 10k

* Macro and loads
XDUT VDD 0 PD IOUT1 IOUT2 IOUT3 IOUT4 nenlad
XL1 VDD 0 IOUT1 nenlad_load
XL2 VDD 0 IOUT2 nenlad_load
XL3 VDD 0 IOUT3 nenlad_load
XL4 VDD 0 IOUT4 nenlad_load

* Device probes
* Operating parameters are read by instance name, so this bench runs in
* signoff/nenlad_schematic.toml, on the schematic netlists.
.save @n.xdut.xladder.xm1_1.nsg13_hv_nmos[vds] @n.xdut.xladder.xm1_1.nsg13_hv_nmos[vdss]
+ @n.xdut.xladder.xm2_1.nsg13_hv_nmos[vds] @n.xdut.xladder.xm2_1.nsg13_hv_nmos[vdss]
+ @n.xdut.xladder.xm3_1.nsg13_hv_nmos[vds] @n.xdut.xladder.xm3_1.nsg13_hv_nmos[vdss]
+ @n.xdut.xladder.xm4_1.nsg13_hv_nmos[vds] @n.xdut.xladder.xm4_1.nsg13_hv_nmos[vdss]
+ @n.xdut.xladder.xm5_1.nsg13_hv_nmos[vds] @n.xdut.xladder.xm5_1.nsg13_hv_nmos[vdss]
+ @n.xdut.xmirror.xmcas.nsg13_hv_nmos[vds] @n.xdut.xmirror.xmcas.nsg13_hv_nmos[vdss]
+ @n.xdut.xmirror.xmpc1.nsg13_hv_pmos[vds] @n.xdut.xmirror.xmpc1.nsg13_hv_pmos[vdss]
+ @n.xdut.xsinks.xmnc1a.nsg13_hv_nmos[vds] @n.xdut.xsinks.xmnc1a.nsg13_hv_nmos[vdss]
+ @n.xdut.xsinks.xmnc2a.nsg13_hv_nmos[vds] @n.xdut.xsinks.xmnc2a.nsg13_hv_nmos[vdss]
+ @n.xdut.xsinks.xmnc3a.nsg13_hv_nmos[vds] @n.xdut.xsinks.xmnc3a.nsg13_hv_nmos[vdss]
+ @n.xdut.xsinks.xmnc4a.nsg13_hv_nmos[vds] @n.xdut.xsinks.xmnc4a.nsg13_hv_nmos[vdss]
+ @n.xdut.xsinks.xmnb1a.nsg13_hv_nmos[gm] @n.xdut.xsinks.xmnb1a.nsg13_hv_nmos[ids]
+ @n.xdut.xsinks.xmnb4a.nsg13_hv_nmos[gm] @n.xdut.xsinks.xmnb4a.nsg13_hv_nmos[ids]
.tran 1u 150u

.control
run

* Vds less Vdsat at the end of the run
* Sooch bottom devices run in triode by design and are not listed.
let m1_margin = abs(@n.xdut.xladder.xm1_1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xladder.xm1_1.nsg13_hv_nmos[vdss])
meas tran m1_end find m1_margin at=150u
let m2_margin = abs(@n.xdut.xladder.xm2_1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xladder.xm2_1.nsg13_hv_nmos[vdss])
meas tran m2_end find m2_margin at=150u
let m3_margin = abs(@n.xdut.xladder.xm3_1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xladder.xm3_1.nsg13_hv_nmos[vdss])
meas tran m3_end find m3_margin at=150u
let m4_margin = abs(@n.xdut.xladder.xm4_1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xladder.xm4_1.nsg13_hv_nmos[vdss])
meas tran m4_end find m4_margin at=150u
let m5_margin = abs(@n.xdut.xladder.xm5_1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xladder.xm5_1.nsg13_hv_nmos[vdss])
meas tran m5_end find m5_margin at=150u
let mcas_margin = abs(@n.xdut.xmirror.xmcas.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmirror.xmcas.nsg13_hv_nmos[vdss])
meas tran mcas_end find mcas_margin at=150u
let mpc1_margin = abs(@n.xdut.xmirror.xmpc1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmirror.xmpc1.nsg13_hv_pmos[vdss])
meas tran mpc1_end find mpc1_margin at=150u
let mnc1_margin = abs(@n.xdut.xsinks.xmnc1a.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsinks.xmnc1a.nsg13_hv_nmos[vdss])
meas tran mnc1_end find mnc1_margin at=150u
let mnc2_margin = abs(@n.xdut.xsinks.xmnc2a.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsinks.xmnc2a.nsg13_hv_nmos[vdss])
meas tran mnc2_end find mnc2_margin at=150u
let mnc3_margin = abs(@n.xdut.xsinks.xmnc3a.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsinks.xmnc3a.nsg13_hv_nmos[vdss])
meas tran mnc3_end find mnc3_margin at=150u
let mnc4_margin = abs(@n.xdut.xsinks.xmnc4a.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsinks.xmnc4a.nsg13_hv_nmos[vdss])
meas tran mnc4_end find mnc4_margin at=150u
echo M1
let margin_v = m1_end
print margin_v
echo M2
let margin_v = m2_end
print margin_v
echo M3
let margin_v = m3_end
print margin_v
echo M4
let margin_v = m4_end
print margin_v
echo M5
let margin_v = m5_end
print margin_v
echo MCAS
let margin_v = mcas_end
print margin_v
echo MPC1
let margin_v = mpc1_end
print margin_v
echo MNC1
let margin_v = mnc1_end
print margin_v
echo MNC2
let margin_v = mnc2_end
print margin_v
echo MNC3
let margin_v = mnc3_end
print margin_v
echo MNC4
let margin_v = mnc4_end
print margin_v

* Sink gm/ID, bottom devices of IOUT1 and IOUT4
meas tran gm1_end find @n.xdut.xsinks.xmnb1a.nsg13_hv_nmos[gm] at=150u
meas tran ids1_end find @n.xdut.xsinks.xmnb1a.nsg13_hv_nmos[ids] at=150u
meas tran gm4_end find @n.xdut.xsinks.xmnb4a.nsg13_hv_nmos[gm] at=150u
meas tran ids4_end find @n.xdut.xsinks.xmnb4a.nsg13_hv_nmos[ids] at=150u
let sink_gm_id = gm1_end/ids1_end
print sink_gm_id
let sink_gm_id = gm4_end/ids4_end
print sink_gm_id
.endc
.end
