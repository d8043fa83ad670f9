Stress measure test deck
* ----------------------------------------------------------------------------
* trio_swapped.sp  The same three MOS, drain and source named swapped
* ----------------------------------------------------------------------------

.lib /nowhere/cornerMOShv.lib mos_tt
.include trio_swapped_cells.spice

VDD      vdd  0  3.0
XDUT     vdd  0  NENLAD_TRIO   ; one cell, nets inside it
.end
