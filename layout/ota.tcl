# ---------------------------------------------------------------------------------------------
# ota.tcl: OTA rows, tracks and trunks
# ---------------------------------------------------------------------------------------------
# Devices stand in rows with their guard rings apart, each row's rings tied by one metal1 rail.
# Drains and sources drop on metal2 to metal3 lanes below the row, gates rise to lanes above it.
# Every net with a port or more than one row gets a metal4 trunk at the right.

# ---- rows, bottom up: type, then {left right gate w l} per device ----
set rows {
    {nfet vss {
        {vss  cnf1 n1   4 0.25} {cnf1 xf   vbnc 8 0.25}
        {vss  cnd1 n1   4 0.25} {cnd1 n1   vbnc 8 0.25}
        {vss  cnc  n1   4 0.25} {cnc  xc   vbnc 8 0.25}
        {vss  cnf2 n1   4 0.25} {cnf2 xf   vbnc 8 0.25}}}
    {nfet vss {
        {vss  cne1 n2   4 0.25} {cne1 xe   vbnc 8 0.25}
        {vss  cna  n2   4 0.25} {cna  xa   vbnc 8 0.25}
        {vss  cnd2 n2   4 0.25} {cnd2 n2   vbnc 8 0.25}
        {vss  cnb  n2   4 0.25} {cnb  xb   vbnc 8 0.25}
        {vss  cne2 n2   4 0.25} {cne2 xe   vbnc 8 0.25}}}
    {nfet vss {
        {vss  vss  vss  2 0.5}
        {d2   s2   ref  2 0.5}  {d1   s1   in   2 0.5}  {d2   s2   ref  2 0.5}
        {d1   s1   in   2 0.5}  {d2   s2   ref  2 0.5}  {d1   s1   in   2 0.5}  {d2   s2   ref  2 0.5}
        {d1   s1   in   2 0.5}  {d2   s2   ref  2 0.5}  {d1   s1   in   2 0.5}  {d2   s1   ref  2 0.5}
        {d1   s2   in   2 0.5}  {d1   s1   in   2 0.5}  {d2   s2   ref  2 0.5}  {d1   s1   in   2 0.5}
        {d2   s2   ref  2 0.5}  {d1   s1   in   2 0.5}  {d2   s2   ref  2 0.5}  {d2   s2   ref  2 0.5}
        {d1   s1   in   2 0.5}  {d2   s2   ref  2 0.5}  {d1   s1   in   2 0.5}
        {vss  vss  vss  2 0.5}}}
    {nfet vss {
        {s1   tail ref  5 1}    {s2   tail in   5 1}    {s2   tail ref  5 1}    {s1   tail in   5 1}}}
    {pfet vdd {
        {vdd  cpe1 d1   6 0.18} {cpe1 xe   vbpc 6 0.18}
        {vdd  cpa  d1   6 0.18} {cpa  xa   vbpc 6 0.18}
        {vdd  cpd1 d1   6 0.18} {cpd1 d1   vbpc 6 0.18}
        {vdd  cpn1 d1   6 0.18} {cpn1 n1   vbpc 6 0.18}
        {vdd  cpb  d1   6 0.18} {cpb  xb   vbpc 6 0.18}
        {vdd  cpe2 d1   6 0.18} {cpe2 xe   vbpc 6 0.18}}}
    {pfet vdd {
        {vdd  cpf1 d2   6 0.18} {cpf1 xf   vbpc 6 0.18}
        {vdd  cpc  d2   6 0.18} {cpc  xc   vbpc 6 0.18}
        {vdd  cpd2 d2   6 0.18} {cpd2 d2   vbpc 6 0.18}
        {vdd  cpn2 d2   6 0.18} {cpn2 n2   vbpc 6 0.18}
        {vdd  vdd  d2   6 0.18}
        {vdd  cpf2 d2   6 0.18} {cpf2 xf   vbpc 6 0.18}}}
}
set ports {in ref tail xa xb xc xe xf vcm vbn vbnc vbp vbpc vdd vss}
set trunks [concat $ports {d1 d2 n1 n2 s1 s2}]

# ---- pitches, um ----
set lane_pitch  0.9
set lane_half   0.225
set trunk_pitch 0.9
set trunk_x0    2.0
set rail_half   0.15
set ring_gap    0.6

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc local {net} {
    return [string match c* $net]
}

# Lane y of each net in a channel, assigned in order of first use
proc lanes {nets y0} {
    global lane_pitch
    set result [dict create]
    foreach net $nets {
        if {![dict exists $result $net]} {
            dict set result $net [expr {$y0 + [dict size $result] * $lane_pitch}]
        }
    }
    return $result
}

# Lane pieces: net -> list of {y x_left}; the trunks join them
set pieces [dict create]
proc piece {net y x} {
    global pieces
    dict lappend pieces $net [list $y $x]
}

load ota
drc off

# ---- rows ----
set y 0.6
set width 0
set index 0
set doublet_in_lane 0
foreach row $rows {
    lassign $row type supply devices

    # Lanes below for drains and sources, above for gates
    set below [list $supply]
    set above {}
    foreach device $devices {
        lassign $device left right gate
        foreach net [list $left $right] {
            if {$net ne $supply && ![local $net]} { lappend below $net }
        }
        if {$gate ne $supply} { lappend above $gate }
    }
    set below_lanes [lanes $below $y]
    set base [expr {$y + [dict size $below_lanes] * $lane_pitch + 0.9}]
    set top 0
    foreach device $devices {
        set w [lindex $device 3]
        set top [expr {max($top, $w)}]
    }
    set above_lanes [lanes $above [expr {$base + $top + 2.4}]]

    # Rail and its tie to the supply lane
    set x 0
    foreach device $devices {
        set x [expr {$x + [lindex $device 4] + 1.43 + $ring_gap}]
    }
    set width [expr {max($width, $x)}]
    rect metal1 -1.3 [expr {$base - $rail_half}] $x [expr {$base + $rail_half}]
    if {$type eq "pfet"} {
        rect nwell -0.3 [expr {$base - 0.44}] [expr {$x - $ring_gap + 0.3}] [expr {$base + $top + 1.75}]
    }
    rect metal1 -1.3 [expr {$base - 0.25}] -0.8 [expr {$base + 0.25}]
    square via1 -1.05 $base 0.13
    set supply_y [dict get $below_lanes $supply]
    rect metal2 -1.25 [expr {$supply_y - 0.25}] -0.85 [expr {$base + 0.25}]
    square via2 -1.05 $supply_y 0.14
    piece $supply $supply_y -1.3

    # Devices
    set x 0
    set previous_right ""
    foreach device $devices {
        lassign $device left right gate w l
        set origin_x [expr {$x + 0.5 * ($l + 1.43)}]
        if {$type eq "nfet"} {
            set origin_y [expr {$base + 0.5 * $w + 0.63}]
            set pad_gap 0.16
        } else {
            set origin_y [expr {$base + 0.5 * $w + 0.655}]
            set pad_gap 0.205
        }
        box ${x}um ${base}um ${x}um ${base}um
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 m${index} w $w l $l nf 1 botc 0 viagb 100
        incr index

        set strip_bottom [expr {$base + 0.475}]
        set strip_top    [expr {$strip_bottom + $w}]
        set pad_bottom   [expr {$strip_top + $pad_gap}]
        set offset       [expr {0.5 * $l + 0.145}]

        # Drain and source
        foreach net [list $left $right] side {-1 1} {
            set strip_x [expr {$origin_x + $side * $offset}]
            if {$net eq $supply} {
                rect metal1 [expr {$strip_x - 0.115}] [expr {$base}] [expr {$strip_x + 0.115}] [expr {$strip_bottom + 0.1}]
            } elseif {[local $net]} {
                if {$side < 0} {
                    set bar_y [expr {$strip_bottom + 0.9}]
                    rect metal1 [expr {$previous_right - 0.115}] $bar_y [expr {$strip_x + 0.115}] [expr {$bar_y + 0.3}]
                }
            } else {
                set center [expr {$strip_x + $side * 0.045}]
                set lane_y [dict get $below_lanes $net]
                rect metal1 [expr {$center - 0.16}] $strip_bottom [expr {$center + 0.16}] [expr {$strip_bottom + 0.5}]
                square via1 $center [expr {$strip_bottom + 0.25}] 0.13
                rect metal2 [expr {$center - 0.2}] [expr {$lane_y - 0.25}] [expr {$center + 0.2}] [expr {$strip_bottom + 0.45}]
                square via2 $center $lane_y 0.14
                piece $net $lane_y [expr {$center - 0.3}]
            }
            if {$side > 0} { set previous_right $strip_x }
        }

        # Gate
        if {$gate eq $supply} {
            set strip_x [expr {$origin_x - $offset}]
            rect metal1 [expr {$strip_x - 0.115}] [expr {$strip_top - 0.2}] [expr {$strip_x + 0.115}] [expr {$pad_bottom + 0.45}]
            rect metal1 [expr {$strip_x - 0.115}] $pad_bottom [expr {$origin_x + 0.2}] [expr {$pad_bottom + 0.45}]
        } else {
            set lane_y [dict get $above_lanes $gate]
            rect metal1 [expr {$origin_x - 0.2}] $pad_bottom [expr {$origin_x + 0.2}] [expr {$pad_bottom + 0.45}]
            square via1 $origin_x [expr {$pad_bottom + 0.23}] 0.13
            rect metal2 [expr {$origin_x - 0.2}] [expr {$pad_bottom + 0.03}] [expr {$origin_x + 0.2}] [expr {$lane_y + 0.25}]
            square via2 $origin_x $lane_y 0.14
            piece $gate $lane_y [expr {$origin_x - 0.3}]
        }
        set x [expr {$x + $l + 1.43 + $ring_gap}]
    }
    if {[dict exists $above_lanes in] && $doublet_in_lane == 0} {
        set doublet_in_lane [dict get $above_lanes in]
    }
    set y [expr {[lindex [dict values $above_lanes] end] + 1.8}]
}

# ---- lanes and trunks ----
set trunk_x [dict create]
set i 0
foreach net $trunks {
    dict set trunk_x $net [expr {$width + $trunk_x0 + $i * $trunk_pitch}]
    incr i
}
set cap_x [expr {[dict get $trunk_x s2] + 7.2}]
dict for {net list} $pieces {
    set tx [dict get $trunk_x $net]
    set lane_ys {}
    foreach item $list { lappend lane_ys [lindex $item 0] }
    foreach lane_y [lsort -unique -real $lane_ys] {
        set left $tx
        foreach item $list {
            if {[lindex $item 0] == $lane_y} { set left [expr {min($left, [lindex $item 1])}] }
        }
        set right [expr {$tx + 0.225}]
        if {$net eq "in" && $lane_y == $doublet_in_lane} { set right $cap_x }
        rect metal3 $left [expr {$lane_y - $lane_half}] $right [expr {$lane_y + $lane_half}]
        square via3 $tx $lane_y 0.16
    }
}
foreach net $trunks {
    set tx [dict get $trunk_x $net]
    set low 0
    set high 2
    if {[dict exists $pieces $net]} {
        set lane_ys {}
        foreach item [dict get $pieces $net] { lappend lane_ys [lindex $item 0] }
        set low  [expr {[tcl::mathfunc::min {*}$lane_ys] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$lane_ys] + 0.3}]
    }
    rect metal4 [expr {$tx - 0.225}] $low [expr {$tx + 0.225}] $high
}

# ---- lead capacitor ----
# Bottom plate (in) sits on the doublet's in lane, top plate (s2) comes over metal5 from its trunk
set cap_y $doublet_in_lane
box [expr {$cap_x - 3.43}]um [expr {$cap_y - 2.7}]um [expr {$cap_x - 3.43}]um [expr {$cap_y - 2.7}]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cff w 12 l 12
set s2_x [dict get $trunk_x s2]
set bar_y [expr {$cap_y + 0.5}]
rect metal4 [expr {$s2_x - 0.225}] [expr {$bar_y - 0.9}] [expr {$s2_x + 1.6}] [expr {$bar_y + 0.9}]
rect metal5 [expr {$s2_x - 0.5}] [expr {$bar_y - 1.2}] [expr {$cap_x - 0.3}] [expr {$bar_y + 1.2}]
rect via4 [expr {$s2_x + 0.0}] [expr {$bar_y - 0.7}] [expr {$s2_x + 1.4}] [expr {$bar_y + 0.7}]
rect via4 [expr {$cap_x - 2.0}] [expr {$bar_y - 0.7}] [expr {$cap_x - 0.6}] [expr {$bar_y + 0.7}]

# ---- ports ----
set number 1
foreach net $ports {
    set tx [dict get $trunk_x $net]
    box [expr {$tx - 0.225}]um 0um [expr {$tx + 0.225}]um 2um
    if {[dict exists $pieces $net]} {
        set item [lindex [dict get $pieces $net] 0]
        set lane_y [lindex $item 0]
        box [expr {$tx - 0.225}]um [expr {$lane_y - 0.2}]um [expr {$tx + 0.225}]um [expr {$lane_y + 0.2}]um
    }
    label $net center metal4
    port make $number
    incr number
}

select top cell
file mkdir build/layout
gds write build/layout/ota.gds
quit -noprompt
