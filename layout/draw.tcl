# ----------------------------------------------------------------------------
# draw.tcl  Paint helpers of the layout scripts
# ----------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc place {cell orient x y} {
    getcell $cell $orient child 0 0 parent $x $y
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Cut between two upper metals, each landing 0.38 um square
proc via_between {lower cut upper x y} {
    rect $lower [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect $upper [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect $cut   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} { via_between metal2 via2 metal3 $x $y }
proc via3 {x y} { via_between metal3 via3 metal4 $x $y }
proc via4 {x y} { via_between metal4 via4 metal5 $x $y }

proc hline {layer x0 x1 y} {
    rect $layer [expr {min($x0, $x1) - 0.18}] [expr {$y - 0.18}] [expr {max($x0, $x1) + 0.18}] [expr {$y + 0.18}]
}

proc vline {layer x y0 y1} {
    rect $layer [expr {$x - 0.18}] [expr {min($y0, $y1) - 0.22}] [expr {$x + 0.18}] [expr {max($y0, $y1) + 0.22}]
}

# hv substrate ring on the box's outline
# The ring's 0.30 um diffusion gives thick oxide of 0.84 um along its top and
# bottom, under TGO.f. Widening the diffusion to 0.34 um on every side mends it.
proc hv_ring {x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    sg13g2::hvsubconn_guard_draw
    rect hvpsd [expr {$x0 - 0.17}] [expr {$y0 - 0.17}] [expr {$x1 + 0.17}] [expr {$y0 + 0.17}]
    rect hvpsd [expr {$x0 - 0.17}] [expr {$y1 - 0.17}] [expr {$x1 + 0.17}] [expr {$y1 + 0.17}]
    rect hvpsd [expr {$x0 - 0.17}] [expr {$y0 - 0.17}] [expr {$x0 + 0.17}] [expr {$y1 + 0.17}]
    rect hvpsd [expr {$x1 - 0.17}] [expr {$y0 - 0.17}] [expr {$x1 + 0.17}] [expr {$y1 + 0.17}]
}

# hv n-tap ring on the box's outline, widened as hv_ring
proc hv_nring {x0 y0 x1 y1} {
    tech unlock *
    box values $x0 $y0 $x1 $y1
    sg13g2::guard_ring_draw hvnsc hvnsd
    rect hvnsd [expr {$x0 - 0.17}] [expr {$y0 - 0.17}] [expr {$x1 + 0.17}] [expr {$y0 + 0.17}]
    rect hvnsd [expr {$x0 - 0.17}] [expr {$y1 - 0.17}] [expr {$x1 + 0.17}] [expr {$y1 + 0.17}]
    rect hvnsd [expr {$x0 - 0.17}] [expr {$y0 - 0.17}] [expr {$x0 + 0.17}] [expr {$y1 + 0.17}]
    rect hvnsd [expr {$x1 - 0.17}] [expr {$y0 - 0.17}] [expr {$x1 + 0.17}] [expr {$y1 + 0.17}]
    tech revert
}
