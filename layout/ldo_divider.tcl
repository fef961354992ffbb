# ORDER
# The 40 units read ABBA ten times between two dummies, with A the lower leg and B the upper.
# Both legs then have their centroid at the middle of every group of four, which cancels a
# linear gradient along the row in the tap ratio. The lower leg runs from the right end to the
# left (XR1 at i = 39) and the upper leg from the left end to the right (XR21 at i = 1), so
# both reach fb at the left end, next to its bar. A leg joins its neighbour in the same group
# on metal1 at one end and jumps over the other leg's pair on metal2 at the other end. The
# lower leg jumps along the top and the upper leg along the bottom, so one metal2 track at
# each end is enough.
set order {}
for {set i 0} {$i < 40} {incr i} {lappend order [expr {$i % 4 == 1 || $i % 4 == 2 ? "B" : "A"}]}

proc node {k} {
    if {$k == 0} {return vss}
    if {$k == 20} {return fb}
    if {$k == 40} {return vout}
    return t$k
}

# Nets of each slot as {bottom top}, with the dummies in slots 0 and 41
set slot_nets(0) {vss vss}
set slot_nets(41) {vss vss}
set a_slots [lreverse [lsearch -all $order A]]
set b_slots [lsearch -all $order B]
foreach slots [list $a_slots $b_slots] first {1 21} {
    set j 0
    foreach i $slots {
        set k [expr {$first + $j}]; incr j
        set low [node [expr {$k == 21 ? 20 : $k - 1}]]; set high [node $k]
        set slot_nets([expr {$i + 1}]) [expr {$j % 2 ? [list $low $high] : [list $high $low]}]
        set slot_name([expr {$i + 1}]) XR$k
    }
}

# GEOMETRY (um)
set pitch 1.17        ;# 0.48 between the poly bodies, the generator's own array spacing
set bar 0.6           ;# port bars
set clear 1.5         ;# resistor body to the tap ring
set res_half_w 0.345  ;# of the generated unit, from its bounding box
set res_half_h 4.83

proc on_grid {v} {expr {round($v * 200) / 200.0}}
proc rect {layer x1 y1 x2 y2} {box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]; paint $layer}
proc via {x y} {rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}

# Tap band, given by its contact
proc tap {x1 y1 x2 y2} {
    rect psd [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    rect li [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect psc $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect mcon $x1 $y1 $x2 $y2
}

# UNIT CELLS
units internal
set res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l 5.5 guard 0]
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 13 l 13 nx 1 ny 1]
load $cap; units microns; select top cell
lassign [box values] cap_x1 cap_y1 cap_x2 cap_y2

# FRAME
# Bottom to top: vss bar over the ring's lower side, the row, the ring's upper side, vout
# bar. Left to right: fb bar, bypass capacitor, ring around the row, vout riser.
set ring_y1 0.28           ;# keeps the tap implant above y = 0
set row_y [expr {$ring_y1 + 0.26 + 0.12 + $clear + $res_half_h}]
set ring_y2 [expr {$row_y + $res_half_h + $clear + 0.12}]
set cap_h [expr {$cap_y2 - $cap_y1}]
set cap_left 1.2
set cap_bottom [expr {$bar + 0.3}]
set vout_y1 [expr {max($ring_y2 + 0.26 + 0.12 + 0.3, $cap_bottom + $cap_h + 1.3)}]  ;# metal3 1.2 from the bottom plate
set height [expr {$vout_y1 + $bar}]
set ring_x1 [expr {$cap_left + $cap_x2 - $cap_x1 + 1.0 + 0.12}]
set x0 [expr {$ring_x1 + 0.26 + 0.12 + 1.2 + $res_half_w}]
proc slot_x {s} {expr {$::x0 + $s * $::pitch}}
set ring_x2 [expr {[slot_x 41] + $res_half_w + 1.2 + 0.12}]
set riser_x1 [expr {$ring_x2 + 0.26 + 0.12 + 0.3}]
set width [expr {$riser_x1 + $bar}]

load ldo_divider; units microns; box values 0 0 0 0

# RESISTOR ROW
for {set s 0} {$s <= 41} {incr s} {
    box values [on_grid [expr {[slot_x $s] - $res_half_w}]] [on_grid [expr {$row_y - $res_half_h}]] \
        [on_grid [expr {[slot_x $s] - $res_half_w}]] [on_grid [expr {$row_y - $res_half_h}]]
    select cell [getcell $res]
    if {[info exists slot_name($s)]} {identify $slot_name($s)} else {identify dummy_$s}
}

# TAP RING
tap $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.26}]
tap $ring_x1 $ring_y2 $ring_x2 [expr {$ring_y2 + 0.26}]
tap $ring_x1 $ring_y1 [expr {$ring_x1 + 0.26}] [expr {$ring_y2 + 0.26}]
tap [expr {$ring_x2 - 0.26}] $ring_y1 $ring_x2 [expr {$ring_y2 + 0.26}]

# SERIES CONNECTIONS
# Join and track heights, both over the end pads (2.7 to 4.8 from the unit's centre)
set level(bottom) [list -1 [expr {$row_y - 4.3}] [expr {$row_y - 3.3}]]
set level(top) [list 1 [expr {$row_y + 4.3}] [expr {$row_y + 3.3}]]
set ring_m1(bottom) [expr {$ring_y1 + 0.13}]
set ring_m1(top) [expr {$ring_y2 + 0.13}]
foreach side {bottom top} index {0 1} {
    lassign $level($side) sign y_join y_track
    set pins [dict create]
    for {set s 0} {$s <= 41} {incr s} {dict lappend pins [lindex $slot_nets($s) $index] $s}
    dict for {net slots} $pins {
        if {$net eq "vss"} {
            foreach s $slots {
                set x [slot_x $s]
                rect m1 [expr {$x - 0.2}] [expr {min($row_y + $sign * 3.5, $ring_m1($side))}] \
                    [expr {$x + 0.2}] [expr {max($row_y + $sign * 3.5, $ring_m1($side))}]
            }
            continue
        }
        if {[llength $slots] == 1} {set end($net) [list [lindex $slots 0] $y_track]; continue}
        lassign [lsort -integer $slots] s1 s2
        set xa [slot_x $s1]; set xb [slot_x $s2]
        if {$s2 - $s1 == 1} {
            rect m1 [expr {$xa - 0.2}] [expr {$y_join - 0.2}] [expr {$xb + 0.2}] [expr {$y_join + 0.2}]
            set y_stub $y_join; set stub_layer m1
        } else {
            rect m2 [expr {$xa - 0.2}] [expr {$y_track - 0.18}] [expr {$xb + 0.2}] [expr {$y_track + 0.18}]
            via $xa $y_track; via $xb $y_track
            set y_stub $y_track; set stub_layer m2
        }
        set end($net) [list $s1 $y_track]

        # Stub beyond the pads on the retention taps
        if {$net in {t21 t22 t23 t24}} {
            set xs [expr {($xa + $xb) / 2.0}]
            set y_far [expr {$row_y + $sign * ($res_half_h + 0.8)}]
            rect $stub_layer [expr {$xs - 0.13}] [expr {min($y_stub, $y_far)}] [expr {$xs + 0.13}] [expr {max($y_stub, $y_far)}]
            box values [on_grid [expr {$xs - 0.13}]] [on_grid [expr {min($y_far, $y_far - $sign * 0.4)}]] \
                [on_grid [expr {$xs + 0.13}]] [on_grid [expr {max($y_far, $y_far - $sign * 0.4)}]]
            label $net c [expr {$stub_layer eq "m1" ? "metal1" : "metal2"}]
        }
    }
}

# BYPASS CAPACITOR
# Bottom plate (metal3) to the fb bar, top plate (metal4) up to the vout bar. The generator's
# metal4 strip on the right edge belongs to the bottom plate.
box values [on_grid $cap_left] [on_grid $cap_bottom] [on_grid $cap_left] [on_grid $cap_bottom]
select cell [getcell $cap]; identify XCb
set cap_xc [expr {$cap_left - $cap_x1}]
set cap_top [expr {$cap_bottom + $cap_h}]
rect m3 0 [expr {$cap_bottom + 1.0}] [expr {$cap_left + 0.5}] [expr {$cap_top - 1.0}]
rect via2 0.1 [expr {$cap_bottom + 1.2}] 0.5 [expr {$cap_top - 1.2}]
rect m4 [expr {$cap_xc - 1.5}] [expr {$cap_top - 2.0}] [expr {$cap_xc + 1.5}] $height
rect m3 [expr {$cap_xc - 1.5}] $vout_y1 [expr {$cap_xc + 1.5}] $height
rect via3 [expr {$cap_xc - 1.4}] [expr {$vout_y1 + 0.1}] [expr {$cap_xc - 0.2}] [expr {$height - 0.1}]
rect via2 [expr {$cap_xc + 0.2}] [expr {$vout_y1 + 0.1}] [expr {$cap_xc + 1.4}] [expr {$height - 0.1}]

# PORT BARS AND ENDS
# fb leaves the row at its left end and vout at its right end, both on the bottom track.
rect m2 0 0 $width $bar
rect via1 [expr {$ring_x1 + 0.1}] $ring_y1 [expr {$ring_x2 - 0.1}] [expr {$ring_y1 + 0.26}]
rect m2 0 $vout_y1 $width $height
rect m2 0 [expr {$bar + 0.4}] $bar [expr {$vout_y1 - 0.4}]
lassign $end(fb) s y
via [slot_x $s] $y
rect m2 0 [expr {$y - 0.18}] [expr {[slot_x $s] + 0.2}] [expr {$y + 0.18}]
lassign $end(vout) s y
via [slot_x $s] $y
rect m2 [expr {[slot_x $s] - 0.2}] [expr {$y - 0.18}] $width [expr {$y + 0.18}]
rect m2 $riser_x1 $y $width $vout_y1

set i 0
foreach {net x1 y1 x2 y2} [list \
        vout 0 $vout_y1 $width $height \
        fb 0 [expr {$bar + 0.4}] $bar [expr {$vout_y1 - 0.4}] \
        vss 0 0 $width $bar] {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $net c metal2
    port make [incr i]
}

# OUTPUT
select top cell
puts "ldo_divider: [box values] um"
file mkdir build/layout
gds write build/layout/ldo_divider.gds
quit -noprompt
