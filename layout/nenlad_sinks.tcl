# ----------------------------------------------------------------------------
# nenlad_sinks.tcl  Sink array, cascode wells and gate-line filter
# ----------------------------------------------------------------------------

units microns
drc off
load nenlad_sinks
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Bottom units of the top row, left to right. The lower row holds their point
# image. The cascode wells sit above the array in the order of `wells`.
set pattern    {D 1 2 R 3 4 D}
set wells      {1 2 R 3 4}
set pitch      9.2
set row2       15.84
set ring_x     {-38.2 38.2}
set ring_y     {-31.9 69.47}
set strip_y    31.9
set strip_west -31.6
set pull_x     34.6
set pin_top    69.64

proc column {j} { return [expr {($j - 3) * $::pitch}] }

# Wells, one per stack, sharing their n-well walls and one nBuLay
#   well pitch        13.8
#   hole              +-5.9 by 36.57 to 64.80
#   p-tap ring        +-4.7 by 37.74 to 63.63
#   n-tap ring        +-6.9 by 35.57 to 65.80, on the 2 um walls
#   cascode origins   44.84 (turned) and 56.53
set well_pitch 13.8
set hole_y     {36.57 64.80}
set ptap_y     {37.74 63.63}
set ntap_y     {35.57 65.80}
set lower_y    44.84
set upper_y    56.53

proc well_x {k} { return [expr {($k - 2) * $::well_pitch}] }

# Output order of the NB tracks below the array
set track_order {1 2 3 4}

# Gate-line filter
#   resistor columns    -34.3 (IREF end) and -33.3 (IREFF end)
#   IREFF bus           Metal2 at 33.6, Metal3 drops at +-13.8
#   MIM plate           56 by 56, centred on the array
#   plate contact       13.8, 31.8
#   plate ground        +-27.6 on the centre strip
set res_x     {-34.3 -33.3}
set bus_y     33.6
set drop_x    {-13.8 13.8}
set mim_side  56.0
set plate_xy  {13.8 31.8}
set ground_x  {-27.6 27.6}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Generator cells
# ----------------------------------------------------------------------------

set bottom  [magic::gencell_makecell sg13g2::sg13_hv_nmos w 7 l 28 nf 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0]
set cascode [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 5 nf 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 botc 0 doports 0]
set switch  [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 2 nf 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 botc 0 doports 0]
set segment [magic::gencell_makecell sg13g2::rhigh w 0.5 l 45 nx 1 m 1 bar 0 \
    guard 0 vias 0 doports 0]

# The generator's own limit on a cap_cmim side is 30 um. The deck allows a
# MIM of up to 5625 um2 (MIM.g), so the limit is raised for this plate.
set plate   [magic::gencell_makecell sg13g2::cap_cmim w $mim_side l $mim_side \
    wmax 75 lmax 75 doports 0]

# ----------------------------------------------------------------------------
# Bottom array
# ----------------------------------------------------------------------------

# Bottom units are turned a quarter. The lower row is the upper row turned
# half a circle about the centre.
for {set j 0} {$j < 7} {incr j} {
    set x [column $j]
    place $bottom 90  $x $row2
    place $bottom 270 $x [expr {-$row2}]
}

# Pull-downs, IREF above and IREFF below
place $switch 0 $pull_x $row2
place $switch 0 $pull_x [expr {-$row2}]

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------

lassign $ring_x x0 x1
lassign $ring_y y0 y1
hv_ring $x0 $y0 $x1 $y1

# Centre strip keeps the array within 20 um of a tie (LU.b), and the strip
# between the array and the wells closes the ring around each. The centre
# strip stops short of the filter resistors.
foreach y [list 0 $strip_y] start [list $strip_west $x0] {
    box values $start [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    sg13g2::hvsubconn_draw
    rect metal1 $start [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}

# ----------------------------------------------------------------------------
# Isolated p-wells
# ----------------------------------------------------------------------------

lassign $hole_y hole0 hole1
lassign $ptap_y ptap0 ptap1
lassign $ntap_y ntap0 ntap1
set edge [expr {[well_x 4] + 5.9 + 2.0}]

rect nwell [expr {-$edge}] [expr {$hole0 - 2.0}] $edge [expr {$hole1 + 2.0}]
for {set k 0} {$k < 5} {incr k} {
    set xw [well_x $k]
    box values [expr {$xw - 5.9}] $hole0 [expr {$xw + 5.9}] $hole1
    erase nwell
    paint pwell
}

# nBuLay reaches halfway into the outer wall
tech unlock *
rect dnwell [expr {1.0 - $edge}] [expr {$hole0 - 1.0}] [expr {$edge - 1.0}] [expr {$hole1 + 1.0}]
tech revert

# n-tap ring on the walls, p-tap ring inside each hole
for {set k 0} {$k < 5} {incr k} {
    set xw [well_x $k]
    hv_nring [expr {$xw - 6.9}] $ntap0 [expr {$xw + 6.9}] $ntap1
    hv_ring  [expr {$xw - 4.7}] $ptap0 [expr {$xw + 4.7}] $ptap1
}

# ----------------------------------------------------------------------------
# Cascodes
# ----------------------------------------------------------------------------

# Two units per well, one above the other. The lower unit is turned so that
# its gate contact faces the wall, and the drain (west) and source (east)
# strips of both units run straight through.
set gap_y [expr {($lower_y + $upper_y) / 2}]
for {set k 0} {$k < 5} {incr k} {
    set name [lindex $wells $k]
    set xw   [well_x $k]
    place $cascode 180 $xw $lower_y
    place $cascode 0   $xw $upper_y

    # Drain and source strips joined, source to the p-tap ring
    rect metal1 [expr {$xw - 2.82}] [expr {$lower_y + 4.7}] [expr {$xw - 2.56}] [expr {$upper_y - 4.9}]
    rect metal1 [expr {$xw + 2.56}] [expr {$lower_y + 4.7}] [expr {$xw + 2.82}] [expr {$upper_y - 4.9}]
    rect metal1 [expr {$xw + 2.56}] [expr {$gap_y - 0.25}] [expr {$xw + 4.78}] [expr {$gap_y + 0.25}]

    # Gates in Metal2 to the n-tap ring, which is IREF
    set gate_x [expr {$xw - 1.0}]
    set gate_hi [expr {$upper_y + 5.125}]
    set gate_lo [expr {$lower_y - 5.125}]
    via1 $gate_x $gate_hi
    via1 $gate_x $gate_lo
    vline metal2 $gate_x $gate_hi $ntap1
    via1  $gate_x $ntap1
    vline metal2 $gate_x $gate_lo $ntap0
    via1  $gate_x $ntap0

    # Drain up to the pin
    set out_x [expr {$xw - 2.69}]
    via1  $out_x $upper_y
    via2  $out_x $upper_y
    vline metal3 $out_x $upper_y $pin_top
}

# Reference cascodes as diodes, one strap for both units
set xw [well_x [lsearch $wells R]]
rect metal1 [expr {$xw - 2.82}] [expr {$upper_y + 4.7}] [expr {$xw - 2.3}] [expr {$upper_y + 5.205}]

# ----------------------------------------------------------------------------
# Metal1 straps of the array
# ----------------------------------------------------------------------------

# Bottom sources to the centre strip
for {set j 0} {$j < 7} {incr j} {
    set x [column $j]
    rect metal1 [expr {$x - 3.0}] 0 [expr {$x + 3.0}] [expr {$row2 - 14.1}]
    rect metal1 [expr {$x - 3.0}] [expr {14.1 - $row2}] [expr {$x + 3.0}] 0
}

# Gate lines, IREFF between the output pairs of each half row
foreach j {1 4} {
    set left  [expr {[column $j] + 3.64}]
    set right [expr {[column [expr {$j + 1}]] - 3.64}]
    rect metal1 $left [expr {$row2 - 0.5}] $right [expr {$row2 + 0.5}]
    rect metal1 $left [expr {-0.5 - $row2}] $right [expr {0.5 - $row2}]
}

# Reference gate stubs, IREF
set iref_x -4.6
set x [expr {[column 3] - 3.64}]
rect metal1 [expr {$iref_x - 0.18}] [expr {$row2 - 0.5}] $x [expr {$row2 + 0.5}]
rect metal1 [expr {$iref_x - 0.18}] [expr {-0.5 - $row2}] $x [expr {0.5 - $row2}]

# Dummies, every terminal to the centre strip
foreach j {0 6} {
    set x [column $j]
    foreach y [list $row2 [expr {-$row2}]] {
        rect metal1 [expr {$x - 3.80}] [expr {$y + 13.9}] [expr {$x + 3.80}] [expr {$y + 14.32}]
        rect metal1 [expr {$x - 3.80}] [expr {$y - 14.32}] [expr {$x + 3.80}] [expr {$y - 13.9}]
    }
}

# ----------------------------------------------------------------------------
# NB and IREF nets
# ----------------------------------------------------------------------------

# Each NB leaves the foot of its p-tap ring in Metal3, meets the drain of its
# upper bottom unit on the way down and crosses to the point image on a
# Metal2 track below the array.
set drain_y [expr {$row2 + 14.19}]
for {set j 1} {$j < 6} {incr j} {
    set name [lindex $pattern $j]
    set xw   [well_x [lsearch $wells $name]]
    set x    [expr {[column $j] + 1.2}]

    # Well to the line
    if {abs($x - $xw) < 4.2} {
        via1 $x $ptap0
    } else {
        set start [expr {$x > $xw ? $xw + 4.2 : $xw - 4.2}]
        via1  $start $ptap0
        hline metal2 $start $x $ptap0
    }
    via2 $x $ptap0

    # Upper bottom unit
    via1 $x $drain_y
    via2 $x $drain_y

    if {$name eq "R"} {
        vline metal3 $x $ptap0 [expr {-$drain_y}]
        via1 $x [expr {-$drain_y}]
        via2 $x [expr {-$drain_y}]
        continue
    }

    # Lower bottom unit, through its track
    set image [expr {[column [expr {6 - $j}]] - 1.2}]
    set track [expr {-$drain_y - 0.87 - 0.6 * [lsearch $track_order $name]}]
    vline metal3 $x $ptap0 $track
    via2  $x $track
    hline metal2 $x $image $track
    via2  $image $track
    vline metal3 $image $track [expr {-$drain_y}]
    via2  $image [expr {-$drain_y}]
    via1  $image [expr {-$drain_y}]
}

# Reference gates to the wells' n-tap ring
foreach y [list $row2 [expr {-$row2}] $ntap0] {
    via1 $iref_x $y
    via2 $iref_x $y
}
vline metal3 $iref_x [expr {-$row2}] $ntap0

# ----------------------------------------------------------------------------
# IREFF net
# ----------------------------------------------------------------------------

# Bus below the wells, from the resistor's IREFF end to the east drop
lassign $res_x res_iref res_ireff
hline metal2 $res_ireff [lindex $drop_x end] $bus_y

# Drops to the output gate lines of both rows
foreach x $drop_x {
    via2 $x $bus_y
    vline metal3 $x $bus_y [expr {-$row2}]
    foreach y [list $row2 [expr {-$row2}]] {
        via2 $x $y
        via1 $x $y
    }
}

# ----------------------------------------------------------------------------
# Filter resistor
# ----------------------------------------------------------------------------

# Two segments side by side west of the array, joined at their foot
set res_end 22.78
foreach x $res_x {
    place $segment 0 $x 0
}
rect metal1 [expr {$res_iref - 0.23}] [expr {-$res_end - 0.08}] [expr {$res_ireff + 0.23}] [expr {0.08 - $res_end}]

# IREF end to the n-tap ring, IREFF end to the bus
via1  $res_iref $res_end
vline metal2 $res_iref $res_end $ntap0
via1  $res_iref $ntap0
via1  $res_ireff $res_end
vline metal2 $res_ireff $res_end $bus_y

# ----------------------------------------------------------------------------
# Filter capacitor
# ----------------------------------------------------------------------------

# Plate over the array, Metal5 bottom plate on VSS and TopMetal1 top plate
# on IREFF
place $plate 0 0 0
set half [expr {$mim_side / 2}]

# Bottom plate down to the centre strip
foreach x $ground_x {
    via1 $x 0
    via2 $x 0
    via3 $x 0
    via4 $x 0
}

# Top plate out to the bus drop through a TopVia1 beside the plate
lassign $plate_xy px py
rect metal6 [expr {$px - 0.82}] [expr {$half - 1.0}] [expr {$px + 0.82}] [expr {$py + 0.82}]
rect metal5 [expr {$px - 0.5}] [expr {$py - 0.5}] [expr {$px + 0.5}] [expr {$py + 0.5}]
rect via5   [expr {$px - 0.31}] [expr {$py - 0.31}] [expr {$px + 0.31}] [expr {$py + 0.31}]
via4 $px $py
via3 $px $py

# ----------------------------------------------------------------------------
# Power-down pull-downs
# ----------------------------------------------------------------------------

# IREF pull-down drain up to the n-tap ring of the east well
set drain_x [expr {$pull_x - 1.19}]
set strap_y [expr {$row2 - 0.095}]
via1  $drain_x $strap_y
via2  $drain_x $strap_y
vline metal3 $drain_x $strap_y $ntap0
via2  $drain_x $ntap0
via1  $drain_x $ntap0

# IREFF pull-down drain to the lower row's gate line
set strap_y [expr {-$row2 - 0.095}]
via1  [expr {[column 5] + 3.72}] $strap_y
hline metal2 [expr {[column 5] + 3.72}] $drain_x $strap_y
via1  $drain_x $strap_y

# Sources to the ring
foreach y [list $row2 [expr {-$row2}]] {
    rect metal1 [expr {$pull_x + 1.06}] [expr {$y - 0.3}] $x1 [expr {$y + 0.1}]
}

# Both gates out to the east edge
set gate_lo [expr {0.625 - $row2}]
set gate_hi [expr {$row2 + 0.625}]
set pin_y   [expr {$row2 + 2.0}]
via1  $pull_x $gate_lo
via1  $pull_x $gate_hi
vline metal2 $pull_x $gate_lo $pin_y
hline metal2 $pull_x [expr {$x1 + 0.15}] $pin_y

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

for {set k 0} {$k < 5} {incr k} {
    set name [lindex $wells $k]
    if {$name eq "R"} {set name IREF} else {set name IOUT$name}
    set x [expr {[well_x $k] - 2.69}]
    box values [expr {$x - 0.18}] [expr {$pin_top - 0.4}] [expr {$x + 0.18}] $pin_top
    label $name c metal3
}

set x [expr {$x1 + 0.15}]
box values [expr {$x - 0.4}] [expr {$pin_y - 0.18}] [expr {$x + 0.18}] [expr {$pin_y + 0.18}]
label PDN c metal2

box values [expr {$x0 - 0.08}] -1.0 [expr {$x0 + 0.08}] 1.0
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
