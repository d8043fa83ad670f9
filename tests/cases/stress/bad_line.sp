Stress measure test deck with a short MOS line
.include trio_cells.spice
XDUT     vdd  0  nenlad_trio
XM9      a  b  c  sg13_hv_nmos  w=1u l=0.45u
.end
