# ---------------------------------------------------------------------------------------------
# caps.tcl: C1 and C2 as one common-centroid MIM array
# ---------------------------------------------------------------------------------------------
# Units of cap_mim_m3_1 14.6 x 14.6 um in 4 rows of 5, C1 (a) and C2 (b) paired by rotation about
# the array centre. Bottom plates (metal3) form one vss sheet. Each top plate (metal4) drops to
# a metal4 track in the gap below its row (C1) or above it (C2); metal5 bars at the array ends
# join the tracks. The two tracks in a gap sit 3 um apart: at 0.6 um they coupled c1 to c2 by 39 fF.

set pattern {
    {a b a b a}
    {b a b a b}
    {b a b a b}
    {a b a b a}
}

# ---- geometry, um ----
set unit_w   16.46
set unit_h   15.00
set plate_lo 0.395
set plate_hi 14.605
set gap      8.2
set pitch_y  [expr {$unit_h + $gap}]
set track_h  2.0
set stub_w   2.0
set bar_w    2.4
set cols     5
set rows     4
set width    [expr {$cols * $unit_w}]
set height   [expr {$rows * $pitch_y + $gap}]

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

load caps
drc off

# ---- units ----
for {set r 0} {$r < $rows} {incr r} {
    set y0 [expr {$gap + $r * $pitch_y}]
    for {set c 0} {$c < $cols} {incr c} {
        set x0 [expr {$c * $unit_w}]
        box ${x0}um ${y0}um ${x0}um ${y0}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 u${r}_${c} w 14.6 l 14.6
    }
}

# ---- vss sheet ----
rect metal3 0 0 $width $height

# ---- tracks and stubs ----
for {set r 0} {$r < $rows} {incr r} {
    set y0 [expr {$gap + $r * $pitch_y}]
    set c1_lo [expr {$y0 - 0.6 - $track_h}]
    set c2_lo [expr {$y0 + $unit_h + 0.6}]
    rect metal4 [expr {-1.0 - $bar_w}] $c1_lo [expr {$width - 0.6}] [expr {$c1_lo + $track_h}]
    rect metal4 0.6 $c2_lo [expr {$width + 1.0 + $bar_w}] [expr {$c2_lo + $track_h}]
    for {set c 0} {$c < $cols} {incr c} {
        set xm [expr {$c * $unit_w + 0.5 * ($plate_lo + $plate_hi)}]
        set x1 [expr {$xm - 0.5 * $stub_w}]
        set x2 [expr {$xm + 0.5 * $stub_w}]
        if {[lindex $pattern $r $c] eq "a"} {
            rect metal4 $x1 [expr {$c1_lo + 0.5}] $x2 [expr {$y0 + $plate_lo + 0.5}]
        } else {
            rect metal4 $x1 [expr {$y0 + $plate_hi - 0.5}] $x2 [expr {$c2_lo + 1.5}]
        }
    }
}

# ---- metal5 bars ----
set bar1_x1 [expr {-1.0 - $bar_w}]
set bar2_x1 [expr {$width + 1.0}]
rect metal5 $bar1_x1 0 [expr {$bar1_x1 + $bar_w}] $height
rect metal5 $bar2_x1 0 [expr {$bar2_x1 + $bar_w}] $height
for {set r 0} {$r < $rows} {incr r} {
    set y0 [expr {$gap + $r * $pitch_y}]
    set c1_lo [expr {$y0 - 0.6 - $track_h}]
    set c2_lo [expr {$y0 + $unit_h + 0.6}]
    # via4 areas of 1.4 um: Magic draws no cut in a smaller one (via4.1 + 2 via4.4 = 1.18 um)
    rect via4 [expr {$bar1_x1 + 0.5}] [expr {$c1_lo + 0.3}] [expr {$bar1_x1 + 1.9}] [expr {$c1_lo + 1.7}]
    rect via4 [expr {$bar2_x1 + 0.5}] [expr {$c2_lo + 0.3}] [expr {$bar2_x1 + 1.9}] [expr {$c2_lo + 1.7}]
}

# ---- ports ----
box ${bar1_x1}um [expr {$height - 3}]um [expr {$bar1_x1 + $bar_w}]um ${height}um
label c1 center metal5
port make 1
box ${bar2_x1}um [expr {$height - 3}]um [expr {$bar2_x1 + $bar_w}]um ${height}um
label c2 center metal5
port make 2
box 0um 0um 3um 3um
label vss center metal3
port make 3

select top cell
file mkdir build/layout
gds write build/layout/caps.gds
quit -noprompt
