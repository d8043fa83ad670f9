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

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc hline {layer x0 x1 y} {
    rect $layer [expr {min($x0, $x1) - 0.18}] [expr {$y - 0.18}] [expr {max($x0, $x1) + 0.18}] [expr {$y + 0.18}]
}

proc vline {layer x y0 y1} {
    rect $layer [expr {$x - 0.18}] [expr {min($y0, $y1) - 0.22}] [expr {$x + 0.18}] [expr {max($y0, $y1) + 0.22}]
}
