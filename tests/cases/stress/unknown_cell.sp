Stress measure test deck with an undefined cell
.include trio_cells.spice
XDUT     vdd  0  nenlad_trio
XPAD     a  b  nenlad_nosuchcell
.end
