# ----------------------------------------------------------------------------
# nenlad_mirror.tcl  PMOS mirror array with cascode bias
# ----------------------------------------------------------------------------

units microns
drc off
load nenlad_mirror
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Array plan
# ----------------------------------------------------------------------------

# Units west to east. A is the input stack, B the output stack. The bottom
# row (XMPB0, XMPB1) has twice the cascode row's pitch, and each cascode unit
# sits half a cascode pitch off a bottom unit, so that no source or drain
# strip of one row lines up with one of the other.
set row_bottom  {D A B B A D}
set row_cascode {D A B B A A B B A D}
set pitch       3.6
set array_x     -4.56

#   row      unit  source  drain
set nets {
    bottom   A     VDD     NP0
    bottom   B     VDD     NP1
    cascode  A     NP0     GATE
    cascode  B     NP1     IREF
}

# Metal2 tracks between the rows, south to north
set channel     {VDD NP0 NP1 GATE IREF}
set track_pitch 0.7

# Ring sides, and the gap from the substrate ring to the n-tap ring
set ring_x      {-27.2 27.2}
set well_gap    2.5

# East column: GATE and NSW drops, power-down switches
set gate_x      18.0
set nsw_x       25.9
set switch_x    22.5

# Cascode bias, south of the n-well. Nine rhigh segments one above the other,
# NSW entering at the east end of the top one and CASB leaving at the west
# end of the lowest.
set res_w       0.5
set res_l       50
set res_y       1.6
set res_count   9
set casb_x      -26.0
set diode_x     -4.2
set peak_x   19.19
set bend_x      17.0

proc column_bottom  {j} { return [expr {$::array_x + ($j - 2.5) * 2 * $::pitch}] }
proc column_cascode {k} { return [expr {$::array_x + ($k - 4.5) * $::pitch}] }

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

foreach {row unit source drain} $nets {
    dict set net $row $unit [list $source $drain]
}

proc label_at {name layer x y} {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
}

# Metal1 riser of 0.26 um between two heights
proc riser {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

# Via1 and Via2 stacked
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# Via x of every Metal2 track, for the track extents
set track_x [dict create]
proc tap {net x} {
    via1 $x [dict get $::track_y $net]
    dict lappend ::track_x $net $x
}

# ----------------------------------------------------------------------------
# Generator cells
# ----------------------------------------------------------------------------

set bottom  [magic::gencell_makecell sg13g2::sg13_hv_pmos w 15 l 5 nf 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 botc 0 doports 0]
set cascode [magic::gencell_makecell sg13g2::sg13_hv_pmos w 15 l 2.5 nf 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 botc 0 doports 0]
set pullup  [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1 l 2 nf 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 botc 0 doports 0]
set switch  [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1 l 1 nf 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 botc 0 doports 0]
set peak    [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 2 nf 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 botc 0 doports 0]
set diode   [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 40 nf 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 botc 0 doports 0]
set segment [magic::gencell_makecell sg13g2::rhigh w $res_w l $res_l nx 1 m 1 bar 0 \
    guard 0 vias 0 doports 0]

# ----------------------------------------------------------------------------
# Vertical plan
# ----------------------------------------------------------------------------

# Generator geometry of a one-finger hv device with its gate contact on one
# side: the source and drain strips are 0.26 wide at l/2 + 0.19 from the
# centre, the gate contact lies 0.14 to 0.30 beyond the gate-side Activ edge,
# and the cell origin sits w/2 - 0.095 from that edge. Gate tracks lie 0.9
# from the gate-side edge and the rings 0.9 beyond them. The NMOS devices
# keep 1.2 um clear of the top segment's pSD.
set res_top     [expr {$res_y + $res_count - 1}]
set nmos_floor  [expr {$res_top + 1.63}]
set diode_edge  [expr {$nmos_floor + 1}]
set peak_edge   [expr {$nmos_floor + 4}]
set sub_top     [expr {$peak_edge + 1.8}]

set nring_bot   [expr {$sub_top + $well_gap}]
set gate_south  [expr {$nring_bot + 0.9}]
set edge_bottom [expr {$gate_south + 0.9}]
set top_bottom  [expr {$edge_bottom + 15}]

set k 0
foreach name $channel {
    dict set track_y $name [expr {$top_bottom + 0.7 + $k * $track_pitch}]
    incr k
}
set edge_cascode [expr {[dict get $track_y IREF] + 0.7 + 15}]
set gate_north   [expr {$edge_cascode + 0.9}]
set nring_top    [expr {$gate_north + 0.9}]

set pullup_edge  [expr {$edge_cascode - 7.0}]
set switch_edge  [expr {$edge_bottom + 8.0}]

# ----------------------------------------------------------------------------
# Bottom row
# ----------------------------------------------------------------------------

# Gates face south. Drains face the row centre, so that the two halves are
# mirror images.
set j 0
foreach unit $row_bottom {
    set x [column_bottom $j]
    place $bottom 180 $x [expr {$edge_bottom + 7.405}]
    set strips [list [expr {$x - 2.69}] [expr {$x + 2.69}]]
    set gate [expr {$edge_bottom - 0.22}]

    if {$unit eq "D"} {
        riser $x $gate $nring_bot
        foreach xs $strips {
            riser $xs [expr {$top_bottom - 0.1}] [dict get $track_y VDD]
            tap VDD $xs
        }
    } else {
        lassign [dict get $net bottom $unit] source drain
        set sides [list $source $drain]
        if {$j >= 3} { set sides [lreverse $sides] }
        foreach xs $strips name $sides {
            riser $xs [expr {$top_bottom - 0.1}] [dict get $track_y $name]
            tap $name $xs
        }
        riser $x $gate $gate_south
        via1 $x $gate_south
        dict lappend gate_taps south $x
    }
    incr j
}

# ----------------------------------------------------------------------------
# Cascode row
# ----------------------------------------------------------------------------

# Gates face north, sources and drains run south into the channel
set cascode_floor [expr {$edge_cascode - 15}]
set k 0
foreach unit $row_cascode {
    set x [column_cascode $k]
    place $cascode 0 $x [expr {$edge_cascode - 7.405}]
    set strips [list [expr {$x - 1.44}] [expr {$x + 1.44}]]
    set gate [expr {$edge_cascode + 0.22}]

    if {$unit eq "D"} {
        riser $x $gate $nring_top
        foreach xs $strips {
            riser $xs [expr {$cascode_floor + 0.1}] [dict get $track_y VDD]
            tap VDD $xs
        }
    } else {
        lassign [dict get $net cascode $unit] source drain
        set sides [list $source $drain]
        if {$k >= 5} { set sides [lreverse $sides] }
        foreach xs $strips name $sides {
            riser $xs [expr {$cascode_floor + 0.1}] [dict get $track_y $name]
            tap $name $xs
        }
        riser $x $gate $gate_north
        via1 $x $gate_north
        dict lappend gate_taps north $x
    }
    incr k
}

# ----------------------------------------------------------------------------
# Power-down switches
# ----------------------------------------------------------------------------

# Drain west, source east onto the n-tap ring, gate up to its pin track
lassign $ring_x x0 x1
set pdb_y [expr {$pullup_edge + 1.0}]
set pdg_y [expr {$switch_edge + 1.0}]

foreach cell [list $pullup $switch] edge [list $pullup_edge $switch_edge] \
        half [list 1.19 0.69] pin_y [list $pdb_y $pdg_y] {
    place $cell 0 $switch_x [expr {$edge - 0.405}]
    set middle [expr {$edge - 0.5}]
    rect metal1 [expr {$switch_x + $half - 0.13}] [expr {$middle - 0.2}] $x1 [expr {$middle + 0.2}]
    riser $switch_x [expr {$edge + 0.22}] $pin_y
    via1  $switch_x $pin_y
    hline metal2 $switch_x [expr {$x1 + 0.15}] $pin_y
    via1  [expr {$switch_x - $half}] $middle
}

# Pull-up drain onto GATE, switch drain onto NSW
set middle [expr {$pullup_edge - 0.5}]
hline metal2 [expr {$switch_x - 1.19}] $gate_x $middle
via2  $gate_x $middle
set nsw_top [expr {$switch_edge - 0.5}]
hline metal2 [expr {$switch_x - 0.69}] $nsw_x $nsw_top
via2  $nsw_x $nsw_top

# ----------------------------------------------------------------------------
# Cascode bias
# ----------------------------------------------------------------------------

# Segments joined at alternate ends
set res_end [expr {$res_l / 2.0 + 0.28}]
for {set k 0} {$k < $res_count} {incr k} {
    place $segment 90 0 [expr {$res_y + $k}]
}
for {set k 1} {$k < $res_count} {incr k} {
    set x  [expr {$k % 2 ? $res_end : -$res_end}]
    set y0 [expr {$res_y + $k - 1}]
    rect metal1 [expr {$x - 0.08}] [expr {$y0 - 0.23}] [expr {$x + 0.08}] [expr {$y0 + 1.23}]
}

# NSW down to the top segment
rect metal1 $res_end [expr {$res_top - 0.23}] $nsw_x [expr {$res_top + 0.23}]
via12 $nsw_x $res_top
vline metal3 $nsw_x $res_top $nsw_top
label_at NSW metal3 $nsw_x [expr {$nsw_top - 1.0}]

# Diode, source onto the ring, drain strapped to its gate
place $diode 0 $diode_x [expr {$diode_edge - 0.405}]
set west [expr {$diode_x - 20.19}]
set east [expr {$diode_x + 20.19}]
set middle [expr {$diode_edge - 0.5}]
rect metal1 $x0 [expr {$middle - 0.2}] [expr {$west + 0.13}] [expr {$middle + 0.2}]
rect metal1 [expr {$east - 0.32}] [expr {$diode_edge - 0.23}] [expr {$east + 0.13}] [expr {$diode_edge + 0.30}]

# CASB from the lowest segment up to the diode's gate
set gate_y [expr {$diode_edge + 0.22}]
rect metal1 $casb_x [expr {$res_y - 0.23}] [expr {-$res_end}] [expr {$res_y + 0.23}]
via1  $casb_x $res_y
vline metal2 $casb_x $res_y $gate_y
hline metal2 $casb_x [expr {$west + 1.4}] $gate_y
via1  [expr {$west + 1.4}] $gate_y
label_at CASB metal2 $casb_x [expr {$res_y + 4.0}]

# Peak-drain cascode, gate bent up from the diode's gate line
place $peak 0 $peak_x [expr {$peak_edge - 1.905}]
rect metal1 [expr {$east + 0.13}] [expr {$diode_edge + 0.04}] [expr {$bend_x + 0.13}] [expr {$diode_edge + 0.30}]
riser $bend_x [expr {$diode_edge + 0.14}] [expr {$peak_edge + 0.30}]
rect metal1 [expr {$bend_x - 0.13}] [expr {$peak_edge + 0.14}] [expr {$peak_x - 0.9}] [expr {$peak_edge + 0.30}]

# Drain up to GATE, source out to the ISUM pin
set middle [expr {$peak_edge - 2.0}]
via12 [expr {$peak_x - 1.19}] $middle
via1  [expr {$peak_x + 1.19}] $middle
hline metal2 [expr {$peak_x + 1.19}] [expr {$x1 + 0.15}] $middle
set isum_y $middle

# ----------------------------------------------------------------------------
# Wells and ties
# ----------------------------------------------------------------------------

hv_ring $x0 0 $x1 $sub_top

rect nwell [expr {$x0 - 0.8}] [expr {$nring_bot - 0.8}] [expr {$x1 + 0.8}] [expr {$nring_top + 0.8}]
hv_nring $x0 $nring_bot $x1 $nring_top

# ----------------------------------------------------------------------------
# Tracks and GATE drop
# ----------------------------------------------------------------------------

# VDD track onto both sides of the n-tap ring, IREF out to the west edge
foreach x [list $x0 $x1] {
    tap VDD $x
}
dict lappend track_x IREF [expr {$x0 - 0.15}]
dict lappend track_x GATE $gate_x
via2 $gate_x [dict get $track_y GATE]

# Tracks as wide as the via pads, which would otherwise leave notches where
# two pads come close
dict for {name xs} $track_x {
    set y [dict get $track_y $name]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$y - 0.19}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$y + 0.19}]
}
foreach name {NP0 NP1 GATE} {
    set xs [lsort -real [dict get $track_x $name]]
    label_at $name metal2 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2}] [dict get $track_y $name]
}

# Gate tracks of both rows
foreach side {south north} y [list $gate_south $gate_north] {
    set xs [dict get $gate_taps $side]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$y - 0.19}] \
                [expr {$gate_x + 0.19}] [expr {$y + 0.19}]
    via2 $gate_x $y
}

# One drop from the cascode gates to the peak-drain cascode
vline metal3 $gate_x [expr {$peak_edge - 2.0}] $gate_north

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

set y [dict get $track_y IREF]
pin IREF metal2 [expr {$x0 - 0.33}] [expr {$y - 0.18}] [expr {$x0 + 0.07}] [expr {$y + 0.18}]

foreach name {PDB PDG ISUM} y [list $pdb_y $pdg_y $isum_y] {
    pin $name metal2 [expr {$x1 - 0.07}] [expr {$y - 0.18}] [expr {$x1 + 0.33}] [expr {$y + 0.18}]
}

set y [expr {($edge_cascode + $nring_top) / 2 - 8.0}]
pin VDD metal1 [expr {$x0 - 0.08}] [expr {$y - 1.0}] [expr {$x0 + 0.08}] [expr {$y + 1.0}]
set y [expr {$sub_top / 2}]
pin VSS metal1 [expr {$x0 - 0.08}] [expr {$y - 1.0}] [expr {$x0 + 0.08}] [expr {$y + 1.0}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
drc count total
gds write nenlad_mirror.gds
quit -noprompt
