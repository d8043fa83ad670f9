# ----------------------------------------------------------------------------
# nenlad_ladder.tcl  Input branch, ladder and peak devices
# ----------------------------------------------------------------------------

units microns
drc off
load nenlad_ladder
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Array plan
# ----------------------------------------------------------------------------

# Transistor units of the two upper rows, west to east, dummies left out.
# The two lower rows hold their point image about the array centre.
set row_inner {5 1 5 4 5 3 2 3 5 4 5 1 5}
set row_outer {5 1 5 5 1 5 1 5 1 5 5 1 5}

# Gate and drain net of each device, and the track order of every row
set gate_net  {1 TOP 2 T1 3 T2 4 T3 5 FOOT}
set drain_net {1 FOOT 2 PEAK1 3 PEAK2 4 PEAK3 5 PEAK4}
set tracks    {TOP T1 T2 T3 FOOT PEAK1 PEAK2 PEAK3 PEAK4}

set pitch      9.2
set row_pitch  33.7
set track_step 0.8
set bus_x      70.6
set ring_x     {-86.5 86.5}
set ring_y     {-67.4 76.6}
set tie_y      {-33.7 0 33.7 67.4}

# Resistor row of 170 slots, dummies at both ends. Rin runs west to east,
# and its middle 16 segments alternate with the 15 ladder segments.
set res_pitch  1.0
set res_y      73.2
set res_end    0.975
set res_outer  1.7
set rin_slots  {}
set lad_slots  {}
for {set s 1} {$s <= 68} {incr s} { lappend rin_slots $s }
for {set s 69} {$s <= 99} {incr s 2} { lappend rin_slots $s }
for {set s 70} {$s <= 98} {incr s 2} { lappend lad_slots $s }
for {set s 100} {$s <= 168} {incr s} { lappend rin_slots $s }

# Ladder taps, by the number of segments above them
set lad_taps {2 T1 4 T2 8 T3}

# Channel tracks between the transistor rows and the resistor row
set channel_y {TOP 67.4 T1 68.2 T2 69.0 T3 69.8 FOOT 70.6}

# Switch and pull-down positions
set switch_xy {-78.2 50.5}
set pull_xy   {83.8 58.0}

proc column {j} { return [expr {($j - 7) * $::pitch}] }
proc row_y {r}  { return [expr {($r - 1.5) * $::row_pitch}] }
proc slot_x {s} { return [expr {($s - 84.5) * $::res_pitch}] }
proc bus {net}  { return [expr {$::bus_x + $::track_step * [lsearch $::tracks $net]}] }
proc track {y net} { return [expr {$y + $::track_step * ([lsearch $::tracks $net] - 4)}] }

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Generator cells
# ----------------------------------------------------------------------------

set unit    [magic::gencell_makecell sg13g2::sg13_hv_nmos w 7.912 l 30 nf 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0]
set segment [magic::gencell_makecell sg13g2::rhigh w 0.5 l 1.39 nx 1 m 1 bar 0 \
    guard 0 vias 0 doports 0]
set switch  [magic::gencell_makecell sg13g2::sg13_hv_pmos w 20 l 1 nf 1 guard 1 \
    viasrc 0 viadrn 0 viagate 1 doports 0]
set pull    [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 2 nf 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 botc 0 doports 0]

# ----------------------------------------------------------------------------
# Transistor units
# ----------------------------------------------------------------------------

# Units are turned a quarter, so each row has its drain strip on top and its
# source strip on the bottom, and the gate strips run up both sides.
set plan [list [lreverse $row_outer] [lreverse $row_inner] $row_inner $row_outer]

for {set r 0} {$r < 4} {incr r} {
    set y [row_y $r]
    set devices [concat D [lindex $plan $r] D]

    for {set j 0} {$j < 15} {incr j} {
        set x [column $j]
        set device [lindex $devices $j]
        place $unit 90 $x $y

        # Source to the tie strip below
        rect metal1 [expr {$x - 3.0}] [expr {$y - 16.85}] [expr {$x + 3.0}] [expr {$y - 15.06}]

        if {$device eq "D"} {
            # Drain and both gate strips to the tie strip above
            rect metal1 [expr {$x - 4.255}] [expr {$y + 14.9}] [expr {$x + 4.255}] [expr {$y + 16.85}]
            continue
        }

        # Gate from the west strip onto its track
        via1 [expr {$x - 4.175}] [track $y [dict get $gate_net $device]]

        # Drain down a Metal3 stub onto its track
        set drain_y [track $y [dict get $drain_net $device]]
        via1 $x [expr {$y + 15.19}]
        via2 $x [expr {$y + 15.19}]
        vline metal3 $x [expr {$y + 15.19}] $drain_y
        via2 $x $drain_y
    }

    # Row tracks out to the Metal3 buses on the east side
    foreach net $tracks {
        set track_y [track $y $net]
        hline metal2 [expr {[column 1] - 4.4}] [bus $net] $track_y
        via2 [bus $net] $track_y
    }
}

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------

lassign $ring_x x0 x1
lassign $ring_y y0 y1
hv_ring $x0 $y0 $x1 $y1

# Strips between the rows keep both ends of every unit within 20 um of a tie
# (LU.b), since the drain and source strips of a unit are 30 um apart.
foreach y $tie_y {
    box values $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    sg13g2::hvsubconn_draw
    rect metal1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}

# ----------------------------------------------------------------------------
# Metal3 buses
# ----------------------------------------------------------------------------

set bus_bottom [track [row_y 0] TOP]
foreach net {TOP T1 T2 T3 FOOT} {
    vline metal3 [bus $net] $bus_bottom [dict get $channel_y $net]
    via2 [bus $net] [dict get $channel_y $net]
}
foreach net {PEAK1 PEAK2 PEAK3 PEAK4} {
    vline metal3 [bus $net] $bus_bottom [expr {[lindex $ring_y 1] - 0.6}]
}

# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------

for {set s 0} {$s < 170} {incr s} {
    place $segment 0 [slot_x $s] $res_y
}

proc pad_y {end} {
    return [expr {$::res_y + ($end eq "top" ? $::res_end : -$::res_end)}]
}

proc outer_y {end} {
    return [expr {$::res_y + ($end eq "top" ? $::res_outer : -$::res_outer)}]
}

# Stub from a segment end out to the outer track
proc stub {s end} {
    vline metal1 [slot_x $s] [pad_y $end] [outer_y $end]
}

# Series joints alternate between the top and bottom ends. Neighbours take a
# Metal1 bar. Rin jumps a ladder segment in Metal2 at the pads, and the ladder
# jumps a Rin segment in Metal1 out on the outer track.
proc chain {slots kind} {
    for {set k 0} {$k < [llength $slots] - 1} {incr k} {
        set a [lindex $slots $k]
        set b [lindex $slots [expr {$k + 1}]]
        set end [expr {$k % 2 == 0 ? "top" : "bottom"}]
        set y [pad_y $end]
        if {$b - $a == 1} {
            rect metal1 [expr {[slot_x $a] - 0.23}] [expr {$y - 0.08}] [expr {[slot_x $b] + 0.23}] [expr {$y + 0.08}]
        } elseif {$kind eq "rin"} {
            via1 [slot_x $a] $y
            via1 [slot_x $b] $y
            hline metal2 [slot_x $a] [slot_x $b] $y
        } else {
            stub $a $end
            stub $b $end
            hline metal1 [slot_x $a] [slot_x $b] [outer_y $end]
        }
    }
}

chain $rin_slots rin
chain $lad_slots ladder

# Via stack on the outer track and a Metal3 drop to a channel track
proc tap {x end net} {
    set y [outer_y $end]
    via1 $x $y
    via2 $x $y
    set channel [dict get $::channel_y $net]
    vline metal3 $x $y $channel
    via2 $x $channel
}

# Ladder taps, at the middle of the joint they sit on
foreach {count net} $lad_taps {
    set a [lindex $lad_slots [expr {$count - 1}]]
    tap [slot_x [expr {$a + 1}]] bottom $net
}

# TOP at both ends of its gap, FOOT at the ladder end
stub [lindex $lad_slots 0] bottom
tap  [slot_x [lindex $lad_slots 0]] bottom TOP
stub [lindex $rin_slots end] top
tap  [slot_x [lindex $rin_slots end]] top TOP
stub [lindex $lad_slots end] top
tap  [slot_x [lindex $lad_slots end]] top FOOT

# Channel tracks from the taps east to the buses, TOP on to the far end
foreach {net y} $channel_y {
    set west [slot_x [lindex $lad_slots 0]]
    set east [bus $net]
    if {$net eq "TOP"} { set east [slot_x [lindex $rin_slots end]] }
    hline metal2 $west $east $y
}

# Dummy segments, top end to the ring and bottom end to the tie strip
foreach s {0 169} {
    vline metal1 [slot_x $s] [pad_y top] [lindex $ring_y 1]
    vline metal1 [slot_x $s] [pad_y bottom] [lindex $tie_y end]
}

# ----------------------------------------------------------------------------
# Supply switch
# ----------------------------------------------------------------------------

lassign $switch_xy switch_x switch_y
place $switch 0 $switch_x $switch_y

# Source strip to the ntap ring, both on VDD
rect metal1 [expr {$switch_x - 1.28}] [expr {$switch_y - 5.4}] [expr {$switch_x - 0.56}] [expr {$switch_y - 4.6}]
via1  [expr {$switch_x - 0.92}] [expr {$switch_y - 5.0}]
hline metal2 [expr {$switch_x - 0.92}] [expr {$x0 - 0.15}] [expr {$switch_y - 5.0}]

# Drain up to the first Rin segment
set nin_x [slot_x [lindex $rin_slots 0]]
via1  [expr {$switch_x + 0.69}] [expr {$switch_y + 5.0}]
hline metal2 [expr {$switch_x + 0.69}] $nin_x [expr {$switch_y + 5.0}]
vline metal2 $nin_x [expr {$switch_y + 5.0}] [outer_y bottom]
stub [lindex $rin_slots 0] bottom
via1  $nin_x [outer_y bottom]

# Gate out from the bottom contact. The generator's Metal2 pads on the gate
# vias are under M2.d minimum area, so both are widened.
set gate_y [expr {$switch_y - 10.22}]
hline metal2 $switch_x [expr {$x0 - 0.15}] $gate_y
rect  metal2 [expr {$switch_x - 0.19}] [expr {$switch_y + 10.03}] [expr {$switch_x + 0.19}] [expr {$switch_y + 10.41}]

# ----------------------------------------------------------------------------
# TOP pull-down
# ----------------------------------------------------------------------------

lassign $pull_xy pull_x pull_y
place $pull 0 $pull_x $pull_y

# Source to the ring, drain to the TOP channel track
set strap_y [expr {$pull_y - 0.095}]
set drop_x  80.0
rect  metal1 [expr {$pull_x + 1.06}] [expr {$pull_y - 0.3}] $x1 [expr {$pull_y + 0.1}]
via1  [expr {$pull_x - 1.19}] $strap_y
hline metal2 [expr {$pull_x - 1.19}] $drop_x $strap_y
vline metal2 $drop_x $strap_y [dict get $channel_y TOP]

# Gate out to the east edge
set pin_y [expr {$pull_y + 2.0}]
via1  $pull_x [expr {$pull_y + 0.625}]
vline metal2 $pull_x [expr {$pull_y + 0.625}] $pin_y
hline metal2 $pull_x [expr {$x1 + 0.15}] $pin_y

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

proc pin {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
}

foreach net {PEAK1 PEAK2 PEAK3 PEAK4} {
    set x [bus $net]
    set y [expr {[lindex $ring_y 1] - 0.6}]
    pin $net metal3 [expr {$x - 0.18}] [expr {$y - 0.4}] [expr {$x + 0.18}] $y
}

pin VDD metal2 [expr {$x0 - 0.33}] [expr {$switch_y - 5.18}] [expr {$x0 + 0.07}] [expr {$switch_y - 4.82}]
pin PDG metal2 [expr {$x0 - 0.33}] [expr {$gate_y - 0.18}] [expr {$x0 + 0.07}] [expr {$gate_y + 0.18}]
pin PDN metal2 [expr {$x1 - 0.07}] [expr {$pin_y - 0.18}] [expr {$x1 + 0.33}] [expr {$pin_y + 0.18}]
pin VSS metal1 [expr {$x0 - 0.08}] -1.0 [expr {$x0 + 0.08}] 1.0

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
drc count total
gds write nenlad_ladder.gds
quit -noprompt
