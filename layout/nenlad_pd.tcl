# ----------------------------------------------------------------------------
# nenlad_pd.tcl  Power-down buffer in three device rows
# ----------------------------------------------------------------------------

units microns
drc off
load nenlad_pd
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

#   name    type  w     l      drain        gate         source
set devices {
    XMBH    p     1     3      BIAS_HIGH    BIAS_HIGH    VDD
    XMB2    p     0.3   50     BIAS_CASC    BIAS_CASC    BIAS_HIGH
    XMB3    n     0.3   50     BIAS_CASC    BIAS_CASC    BIAS_LOW
    XMBL    n     0.3   50     BIAS_LOW     BIAS_LOW     VSS
    XCBH    p     4     4      VDD          BIAS_HIGH    VDD
    XCBL    n     4     4      VSS          BIAS_LOW     VSS
    XMCL    p     1     1      PULLUP       PULLUP       BIAS_HIGH
    XMNP    n     0.3   1      PD_LOW       BIAS_HIGH    PD
    XMNL    n     0.3   100    PD_LOW       VSS          VSS
    XMPB    p     1     10     PDB          PULLUP       VDD
    XMDA    p     4     0.5    PDB_FOOT     PDB_FOOT     PDB
    XMNC    n     1     0.6    PDB_FOOT     BIAS_HIGH    PDB_CASC
    XMNB    n     0.3   4      PDB_CASC     PD_LOW       VSS
    XMPE    p     0.5   20     ENN_UP       PULLUP       VDD
    XMPEC   p     1     0.5    ENN_HEAD     BIAS_CASC    ENN_UP
    XMDB    n     2     0.6    ENN_HEAD     ENN_HEAD     ENN
    XMNE    n     0.3   1      ENN          PD_LOW       VSS
    XMPC1   p     1     2      PDG          PDB          VDD
    XMDC    p     8     0.5    PDG_FOOT     PDG_FOOT     PDG
    XMNCC   n     1     0.6    PDG_FOOT     BIAS_HIGH    PDG_CASC
    XMNC1   n     1     2      PDG_CASC     ENN          VSS
    XMPC2   p     1     2      PDN_UP       PDB          VDD
    XMPCC   p     1     0.5    PDN_HEAD     BIAS_CASC    PDN_UP
    XMDD    n     4     0.6    PDN_HEAD     PDN_HEAD     PDN
    XMNC2   n     1     2      PDN          ENN          VSS
}

# Pull-up line, five segments in series from PD
set res_w     0.5
set res_l     150
set res_nodes {PD RPU_1 RPU_2 RPU_3 RPU_4 PULLUP}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Rows west to east, each ending at row_end. A device whose drain is on its
# west side is marked d. The lower NMOS row faces its gates up, the other two
# rows face them down. The long devices sit west, the switching devices east.
set row_n1 {XMNL s XMNP d XMNB s XMNC s XMNE s}
set row_n2 {XCBL s XMBL s XMB3 s XMDB s XMNC1 s XMNCC s XMNC2 s XMDD s}
set row_p  {XMB2 d XMBH d XMCL s XCBH s XMPB s XMDA s XMPC1 s XMDC s
            XMPE s XMPEC s XMPC2 s XMPCC s}

# Gate contacts of long devices tapped near one end
set gate_tap {XMB2 east XMB3 east XMBL west}

# Metal2 tracks of each channel, south to north
set tracks {
    n1_sd  {PD PD_LOW PDB_FOOT ENN}
    n1_g   {BIAS_HIGH PD_LOW}
    n2_g   {BIAS_LOW BIAS_CASC BIAS_HIGH ENN}
    n2_sd  {ENN ENN_HEAD PDG_FOOT PDN_HEAD PDN}
    p_g    {BIAS_CASC BIAS_HIGH PDB_FOOT PDB PDG_FOOT PULLUP}
    p_sd   {BIAS_HIGH PDB PDG ENN_HEAD PDN_HEAD}
}

# Metal3 drops and the channels each joins
set drop_plan {
    BIAS_HIGH   47.0  {n1_g n2_g p_g}
    PD_LOW      49.6  {n1_sd n1_g}
    PD          51.0  {n1_sd}
    PDB_FOOT    52.6  {n1_sd p_g}
    PDB         57.8  {p_g p_sd}
    BIAS_CASC   58.9  {n2_g p_g}
    ENN         63.0  {n1_sd n2_g n2_sd}
    ENN_HEAD    65.0  {n2_sd p_sd}
    PDG_FOOT    66.0  {n2_sd p_g}
    PDN_HEAD    74.6  {n2_sd p_sd}
    PULLUP      76.2  {p_g}
}

# Pins on Metal2 tracks, carried out to the east edge
set pins {PDN n2_sd PDB p_sd PDG p_sd}

set row_end     74.0
set device_gap  1.6
set track_pitch 0.7
set ring_x      {-77.5 77.5}
set nring_x     {-76.8 76.8}
set res_y       2.0
set pd_x        -76.2
set pd_y        7.0
set tie_y       8.0
set well_gap    2.5

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

foreach {name type w l drain gate source} $devices {
    dict set device $name [dict create type $type w $w l $l d $drain g $gate s $source]
}

foreach {net x channels} $drop_plan {
    dict set drops $net [list $x $channels]
}

proc param {name key} { return [dict get $::device $name $key] }

proc widest {row} {
    set widest 0
    foreach {name side} $row { set widest [expr {max($widest, [param $name w])}] }
    return $widest
}

# Channel tracks, from the channel's south track
set track_y [dict create]
proc channel {name y} {
    set k 0
    foreach net [dict get $::tracks $name] {
        dict set ::track_y $name $net [expr {$y + $k * $::track_pitch}]
        incr k
    }
    return [expr {$y + ($k - 1) * $::track_pitch}]
}

proc has_track {channel net} { return [dict exists $::track_y $channel $net] }

# Via x of every track, for the track extents
set track_x [dict create]
proc tap {channel net x} {
    set y [dict get $::track_y $channel $net]
    via1 $x $y
    dict lappend ::track_x "$channel $net" $x
}

proc label_at {name layer x y} {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Vertical plan
# ----------------------------------------------------------------------------

# Each row's gate-side Activ edge sits 0.9 um from its gate channel, and its
# widest device ends 0.7 um from its source-drain channel.
set top        [channel n1_sd [expr {$tie_y + 0.9}]]
set edge_n1    [expr {$top + 0.7 + [widest $row_n1]}]
set top        [channel n1_g [expr {$edge_n1 + 0.9}]]
set top        [channel n2_g [expr {$top + $track_pitch}]]
set edge_n2    [expr {$top + 0.9}]
set top        [channel n2_sd [expr {$edge_n2 + [widest $row_n2] + 0.7}]]
set ring_top   [expr {$top + 0.9}]
set nring_bot  [expr {$ring_top + $well_gap}]
set top        [channel p_g [expr {$nring_bot + 0.9}]]
set edge_p     [expr {$top + 0.9}]
set top        [channel p_sd [expr {$edge_p + [widest $row_p] + 0.7}]]
set nring_top  [expr {$top + 0.9}]

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

# Generator geometry of a one-finger hv device with its gate contact on one
# side: Activ reaches l/2 + 0.34 from the centre, the source and drain strips
# are 0.26 wide at l/2 + 0.19, and the gate contact lies 0.14 to 0.30 beyond
# the Activ edge. The cell origin sits w/2 - 0.095 from that edge.
proc draw_row {row edge dir gate_channel sd_channel rail rail_y} {
    set length [expr {-$::device_gap}]
    foreach {name side} $row {
        set length [expr {$length + [param $name l] + 0.68 + $::device_gap}]
    }
    set x [expr {$::row_end - $length}]
    set previous {}

    foreach {name side} $row {
        set w [param $name w]
        set l [param $name l]
        set cell [magic::gencell_makecell sg13g2::sg13_hv_[param $name type]mos \
            w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 botc 0 doports 0]
        set xc [expr {$x + $l / 2.0 + 0.34}]
        set x  [expr {$x + $l + 0.68 + $::device_gap}]
        place $cell [expr {$dir > 0 ? 0 : 180}] $xc [expr {$edge - $dir * ($w / 2.0 - 0.095)}]

        # Strip nets, west then east
        set strip_x [list [expr {$xc - $l / 2.0 - 0.19}] [expr {$xc + $l / 2.0 + 0.19}]]
        set nets [list [param $name s] [param $name d]]
        if {$side eq "d"} { set nets [lreverse $nets] }

        # Gate strapped to a strip of its own net
        set gate [param $name g]
        set k [lsearch $nets $gate]
        if {$k >= 0} {
            set xs [lindex $strip_x $k]
            set inner [expr {$k == 0 ? $xs + 0.32 : $xs - 0.32}]
            set outer [expr {$k == 0 ? $xs - 0.13 : $xs + 0.13}]
            rect metal1 [expr {min($inner, $outer)}] [expr {min($edge - $dir * 0.23, $edge + $dir * 0.30)}] \
                        [expr {max($inner, $outer)}] [expr {max($edge - $dir * 0.23, $edge + $dir * 0.30)}]
        }

        # Gate onto its track
        if {[has_track $gate_channel $gate]} {
            set xg $xc
            if {[dict exists $::gate_tap $name]} {
                set end [expr {$l / 2.0 - 0.6}]
                set xg [expr {[dict get $::gate_tap $name] eq "east" ? $xc + $end : $xc - $end}]
            }
            set y [dict get $::track_y $gate_channel $gate]
            rect metal1 [expr {$xg - 0.13}] [expr {min($edge + $dir * 0.22, $y)}] \
                        [expr {$xg + 0.13}] [expr {max($edge + $dir * 0.22, $y)}]
            tap $gate_channel $gate $xg
        }

        # Strips onto their tracks or the rail
        foreach xs $strip_x net $nets {
            if {$net eq $rail} {
                set y $rail_y
            } elseif {[has_track $sd_channel $net]} {
                set y [dict get $::track_y $sd_channel $net]
            } else {
                continue
            }
            rect metal1 [expr {$xs - 0.13}] [expr {min($edge - $dir * 0.1, $y)}] \
                        [expr {$xs + 0.13}] [expr {max($edge - $dir * 0.1, $y)}]
            if {$net ne $rail} { tap $sd_channel $net $xs }
        }

        # Node shared with the west neighbour, joined where no track serves it
        if {$previous ne {}} {
            lassign $previous east_x east_net
            set net [lindex $nets 0]
            if {$net eq $east_net && $net ne $rail && ![has_track $sd_channel $net]} {
                set y0 [expr {$edge - $dir * 0.07}]
                set y1 [expr {$edge - $dir * 0.25}]
                rect metal1 $east_x [expr {min($y0, $y1)}] [lindex $strip_x 0] [expr {max($y0, $y1)}]
                label_at $net metal1 [expr {($east_x + [lindex $strip_x 0]) / 2}] [expr {($y0 + $y1) / 2}]
            }
        }
        set previous [list [lindex $strip_x 1] [lindex $nets 1]]
    }
}

draw_row $row_n1 $edge_n1  1 n1_g n1_sd VSS $tie_y
draw_row $row_n2 $edge_n2 -1 n2_g n2_sd VSS $ring_top
draw_row $row_p  $edge_p  -1 p_g  p_sd  VDD $nring_top

# ----------------------------------------------------------------------------
# Pull-up resistor
# ----------------------------------------------------------------------------

# Segments one above the other, joined at alternate ends. PD enters at the
# west end of the lowest one and PULLUP leaves at the east end of the top one.
set segment [magic::gencell_makecell sg13g2::rhigh w $res_w l $res_l nx 1 m 1 bar 0 \
    guard 0 vias 0 doports 0]
set res_end [expr {$res_l / 2.0 + 0.28}]

for {set k 0} {$k < 5} {incr k} {
    place $segment 90 0 [expr {$res_y + $k}]
}

for {set k 1} {$k < 5} {incr k} {
    set x  [expr {$k % 2 ? $res_end : -$res_end}]
    set y0 [expr {$res_y + $k - 1}]
    rect metal1 [expr {$x - 0.08}] [expr {$y0 - 0.23}] [expr {$x + 0.08}] [expr {$y0 + 1.23}]
    label_at [lindex $res_nodes $k] metal1 $x [expr {$y0 + 0.5}]
}

# Ends out to via stacks beside the pads
set pullup_y [expr {$res_y + 4}]
set res_ends [list $pd_x $res_y [lindex [dict get $drops PULLUP] 0] $pullup_y]
foreach {x y} $res_ends {
    set pad [expr {$x > 0 ? $res_end : -$res_end}]
    rect metal1 [expr {min($pad, $x)}] [expr {$y - 0.23}] [expr {max($pad, $x)}] [expr {$y + 0.23}]
    via1 $x $y
}
via2 [lindex [dict get $drops PULLUP] 0] $pullup_y

# ----------------------------------------------------------------------------
# Wells and ties
# ----------------------------------------------------------------------------

lassign $ring_x x0 x1
hv_ring $x0 0 $x1 $ring_top

# Tie strip between the resistor and the lower row, the lower row's VSS rail
box values $x0 [expr {$tie_y - 0.08}] $x1 [expr {$tie_y + 0.08}]
sg13g2::hvsubconn_draw
rect metal1 $x0 [expr {$tie_y - 0.25}] $x1 [expr {$tie_y + 0.25}]

lassign $nring_x nx0 nx1
rect nwell [expr {$nx0 - 0.8}] [expr {$nring_bot - 0.8}] [expr {$nx1 + 0.8}] [expr {$nring_top + 0.8}]
hv_nring $nx0 $nring_bot $nx1 $nring_top

# ----------------------------------------------------------------------------
# Tracks and drops
# ----------------------------------------------------------------------------

dict for {net drop} $drops {
    lassign $drop x channels
    set ys {}
    foreach channel $channels {
        set y [dict get $track_y $channel $net]
        lappend ys $y
        via2 $x $y
        dict lappend track_x "$channel $net" $x
    }
    if {$net eq "PULLUP"} { lappend ys $pullup_y }
    if {$net eq "PD"}     { lappend ys $pd_y }
    vline metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    dict set drop_top $net [tcl::mathfunc::max {*}$ys]
}

# PD runs west between the resistor and the tie strip, then down to the
# resistor's end and the pin
set x [lindex [dict get $drops PD] 0]
via2  $x $pd_y
hline metal2 $x $pd_x $pd_y
vline metal2 $pd_x $res_y $pd_y
hline metal2 $pd_x [expr {$x0 - 0.15}] $res_y

foreach {net channel} $pins {
    dict lappend track_x "$channel $net" [expr {$x1 + 0.15}]
}

# Tracks as wide as the via pads, which would otherwise leave notches where
# two pads come close
dict for {key xs} $track_x {
    lassign $key channel net
    set y [dict get $track_y $channel $net]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$y - 0.19}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$y + 0.19}]
}

# Internal nets named on Metal3 above their top via, or on a track of their own
set named {}
dict for {net drop} $drops {
    if {[dict exists $pins $net] || $net eq "PD"} { continue }
    label_at $net metal3 [lindex $drop 0] [expr {[dict get $drop_top $net] + 0.17}]
    lappend named $net
}
dict for {key xs} $track_x {
    lassign $key channel net
    if {$net in $named || [dict exists $pins $net] || $net eq "PD"} { continue }
    set xs [lsort -real $xs]
    label_at $net metal2 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2}] [dict get $track_y $channel $net]
    lappend named $net
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

proc pin {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
}

foreach {net channel} $pins {
    set y [dict get $track_y $channel $net]
    pin $net metal2 [expr {$x1 - 0.07}] [expr {$y - 0.18}] [expr {$x1 + 0.33}] [expr {$y + 0.18}]
}
pin PD  metal2 [expr {$x0 - 0.33}] [expr {$res_y - 0.18}] [expr {$x0 + 0.07}] [expr {$res_y + 0.18}]

set y [expr {($nring_bot + $nring_top) / 2}]
via1  $nx0 $y
hline metal2 $nx0 [expr {$x0 - 0.15}] $y
pin VDD metal2 [expr {$x0 - 0.33}] [expr {$y - 0.18}] [expr {$x0 + 0.07}] [expr {$y + 0.18}]
set y [expr {$ring_top / 2}]
pin VSS metal1 [expr {$x0 - 0.08}] [expr {$y - 1.0}] [expr {$x0 + 0.08}] [expr {$y + 1.0}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
drc count total
gds write nenlad_pd.gds
quit -noprompt
