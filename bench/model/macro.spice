* NENLAD model bench, whole macro
* ----------------------------------------------------------------------------
* macro.spice  Outputs over VDD from 2.0 to 3.6 V, for the model comparison
* ----------------------------------------------------------------------------
* Included after the corner's header and cells.

.include circuit/nenlad.spice
.include bench/load.spice

* Supply and PD
* Power-up, then a 1 ms ramp. The output wires carry under 0.2 nA at
* 1.6 V/ms, and the ramp takes the place of a DC sweep whose first point can
* settle in the off state.
VSUP SUP 0 PWL(0 0 10u 2.0 200u 2.0 1.2m 3.6)
RSUP SUP VDD 10
RPD  PD  0 10k

* Macro and loads
XDUT VDD 0 PD IOUT1 IOUT2 IOUT3 IOUT4 nenlad
VS1 LD1 IOUT1 0
VS2 LD2 IOUT2 0
VS3 LD3 IOUT3 0
VS4 LD4 IOUT4 0
XL1 VDD 0 LD1 nenlad_load
XL2 VDD 0 LD2 nenlad_load
XL3 VDD 0 LD3 nenlad_load
XL4 VDD 0 LD4 nenlad_load

.save v(VDD) i(VS1) i(VS2) i(VS3) i(VS4) v(XDUT.ISUM) v(XDUT.IREF)
.tran 2u 1.2m

.control
set wr_singlescale
set wr_vecnames
run
wrdata macro.txt v(VDD) i(VS1) i(VS2) i(VS3) i(VS4) v(XDUT.ISUM) v(XDUT.IREF)
.endc
