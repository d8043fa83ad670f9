# ----------------------------------------------------------------------------
# nenlad_sinks.tcl  Sink array in common centroid
# ----------------------------------------------------------------------------

units microns
drc off
load nenlad_sinks
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Array plan
# ----------------------------------------------------------------------------

# Units of the top rows, left to right. The bottom rows hold their point image.
set pattern {D 1 2 R 3 4 D}
set pitch   9.2
set row1    24.84
set row2    8.84
set ring_x  {-32.8 37.3}
set ring_y  {-33.44 33.44}
set pull_x  34.6
set pin_top 33.61

proc column {j} { return [expr {($j - 3) * $::pitch}] }

# Output order of the IOUT and NB tracks in row 4
set track_order {R 1 2 3 4}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Generator cells
# ----------------------------------------------------------------------------

# Cascodes carry their gate contact on the far side from the bottom units, so
# the source strip runs straight down to the bottom unit's drain in Metal1.
set bottom  [magic::gencell_makecell sg13g2::sg13_hv_nmos w 7 l 14 nf 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0]
set cascode [magic::gencell_makecell sg13g2::sg13_hv_nmos w 14 l 7 nf 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 botc 0 doports 0]
set switch  [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 2 nf 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 botc 0 doports 0]

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# Bottom units are turned a quarter so that both unit sizes share one column
# pitch. Rows 3 and 4 are rows 2 and 1 turned half a circle about the centre.
for {set j 0} {$j < 7} {incr j} {
    set x [column $j]
    place $cascode 0   $x $row1
    place $bottom  90  $x $row2
    place $bottom  270 $x [expr {-$row2}]
    place $cascode 180 $x [expr {-$row1}]
}
place $switch 0 $pull_x $row2

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------

lassign $ring_x x0 x1
lassign $ring_y y0 y1
hv_ring $x0 $y0 $x1 $y1

# Centre strip keeps the inner rows within 20 um of a tie (LU.b)
box values [lindex $ring_x 0] -0.08 [lindex $ring_x 1] 0.08
sg13g2::hvsubconn_draw
rect metal1 [lindex $ring_x 0] -0.25 [lindex $ring_x 1] 0.25

# ----------------------------------------------------------------------------
# Metal1 straps
# ----------------------------------------------------------------------------

for {set j 0} {$j < 7} {incr j} {
    set x [column $j]

    # Bottom sources to the centre strip
    rect metal1 [expr {$x - 3.0}] 0 [expr {$x + 3.0}] [expr {$row2 - 7.1}]
    rect metal1 [expr {$x - 3.0}] [expr {7.1 - $row2}] [expr {$x + 3.0}] 0

    # Cascode source to bottom drain, inside the bottom unit's gate strip
    rect metal1 [expr {$x + 3.17}] [expr {$row2 + 7.2}] [expr {$x + 3.43}] [expr {$row1 - 7.0}]
    rect metal1 [expr {$x + 3.17}] [expr {$row1 - 7.3}] [expr {$x + 3.82}] [expr {$row1 - 6.9}]
    rect metal1 [expr {$x - 3.43}] [expr {7.0 - $row1}] [expr {$x - 3.17}] [expr {-7.2 - $row2}]
    rect metal1 [expr {$x - 3.82}] [expr {6.9 - $row1}] [expr {$x - 3.17}] [expr {7.3 - $row1}]
}

# Gate lines, IREF, dummies left out
set left  [expr {[column 1] - 3.48}]
set right [expr {[column 5] + 3.48}]
rect metal1 $left [expr {$row1 + 7.045}] $right [expr {$row1 + 7.205}]
rect metal1 $left [expr {-7.205 - $row1}] $right [expr {-7.045 - $row1}]
for {set j 1} {$j < 5} {incr j} {
    set x0 [expr {[column $j] + 3.64}]
    set x1 [expr {[column [expr {$j + 1}]] - 3.64}]
    rect metal1 $x0 [expr {$row2 - 0.5}] $x1 [expr {$row2 + 0.5}]
    rect metal1 $x0 [expr {-0.5 - $row2}] $x1 [expr {0.5 - $row2}]
}

# Reference cascodes as diodes
rect metal1 -3.82 [expr {$row1 + 6.8}] -3.56 [expr {$row1 + 7.1}]
rect metal1 3.56 [expr {-7.1 - $row1}] 3.82 [expr {-6.8 - $row1}]

# Dummies, every terminal to the centre strip
foreach j {0 6} {
    set x [column $j]
    rect metal1 [expr {$x - 3.82}] [expr {$row1 + 6.8}] [expr {$x + 3.82}] [expr {$row1 + 7.205}]
    rect metal1 [expr {$x - 3.82}] [expr {-7.205 - $row1}] [expr {$x + 3.82}] [expr {-6.8 - $row1}]
    foreach y [list $row2 [expr {-$row2}]] {
        rect metal1 [expr {$x - 3.80}] [expr {$y + 6.9}] [expr {$x + 3.80}] [expr {$y + 7.32}]
        rect metal1 [expr {$x - 3.80}] [expr {$y - 7.32}] [expr {$x + 3.80}] [expr {$y - 6.9}]
    }
}

# ----------------------------------------------------------------------------
# Metal2 and Metal3 nets
# ----------------------------------------------------------------------------

# Each output runs down a Metal3 line at the west strip of its top column
# and meets its bottom column on a Metal2 track across row 4. NB runs down
# the east strip alike.
for {set j 1} {$j < 6} {incr j} {
    set name  [lindex $pattern $j]
    set i     [lsearch $track_order $name]
    set top   [column $j]
    set image [column [expr {6 - $j}]]
    set out_y [expr {-$row1 - 3.6 - 0.6 * $i}]
    set nb_y  [expr {-$row1 + 6.0 - 0.6 * $i}]

    # Output
    via1  [expr {$top - 3.69}] $row1
    via2  [expr {$top - 3.69}] $row1
    vline metal3 [expr {$top - 3.69}] $pin_top $out_y
    via2  [expr {$top - 3.69}] $out_y
    hline metal2 [expr {$top - 3.69}] [expr {$image + 3.69}] $out_y
    via1  [expr {$image + 3.69}] $out_y

    # NB
    via1  [expr {$top + 3.69}] $row1
    via2  [expr {$top + 3.69}] $row1
    vline metal3 [expr {$top + 3.69}] $row1 $nb_y
    via2  [expr {$top + 3.69}] $nb_y
    hline metal2 [expr {$top + 3.69}] [expr {$image - 3.69}] $nb_y
    via1  [expr {$image - 3.69}] $nb_y
}

# Inner gate lines to the IREF line
via1 -3.69 $row2
via2 -3.69 $row2
via1 -3.69 [expr {-$row2}]
via2 -3.69 [expr {-$row2}]

# ----------------------------------------------------------------------------
# Power-down pull-down
# ----------------------------------------------------------------------------

# Drain to the row 2 gate line, source to the ring
set strap_y [expr {$row2 - 0.095}]
via1  [expr {[column 5] + 3.72}] $strap_y
hline metal2 [expr {[column 5] + 3.72}] [expr {$pull_x - 1.19}] $strap_y
via1  [expr {$pull_x - 1.19}] $strap_y
rect  metal1 [expr {$pull_x + 1.06}] [expr {$row2 - 0.3}] [lindex $ring_x 1] [expr {$row2 + 0.1}]

# Gate out to the east edge
set gate_y [expr {$row2 + 0.625}]
set pin_y  [expr {$row2 + 2.0}]
via1  $pull_x $gate_y
vline metal2 $pull_x $gate_y $pin_y
hline metal2 $pull_x [expr {[lindex $ring_x 1] + 0.15}] $pin_y

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

for {set j 1} {$j < 6} {incr j} {
    set name [lindex $pattern $j]
    if {$name eq "R"} {set name IREF} else {set name IOUT$name}
    set x [expr {[column $j] - 3.69}]
    box values [expr {$x - 0.18}] [expr {$pin_top - 0.4}] [expr {$x + 0.18}] $pin_top
    label $name c metal3
}

set x [expr {[lindex $ring_x 1] + 0.15}]
box values [expr {$x - 0.4}] [expr {$pin_y - 0.18}] [expr {$x + 0.18}] [expr {$pin_y + 0.18}]
label PDN c metal2

set x [lindex $ring_x 0]
box values [expr {$x - 0.08}] -1.0 [expr {$x + 0.08}] 1.0
label VSS c metal1

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
drc count total
gds write nenlad_sinks.gds
quit -noprompt
