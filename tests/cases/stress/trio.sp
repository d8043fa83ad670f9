Stress measure test deck
* ----------------------------------------------------------------------------
* trio.sp  Three MOS with hand-set node voltages
* ----------------------------------------------------------------------------

.lib /nowhere/cornerMOShv.lib mos_tt
.include trio_cells.spice

VDD      vdd  0  3.0
XDUT     vdd  0  NENLAD_TRIO   ; one cell, nets inside it
.end
