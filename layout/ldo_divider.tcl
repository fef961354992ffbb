# ORDER
# The 40 units read ABBA ten times between two dummies, with A the lower leg and B the upper.
# Both legs then have their centroid at the middle of every group of four, which cancels a
# linear gradient along the row in the tap ratio. The lower leg runs from the right end to the
# left (XR1 at i = 39) and the upper leg from the left end to the right (XR21 at i = 1), so
# both reach tap 20 at the left end. A leg joins its neighbour in the same group
# on metal1 at one end and jumps over the other leg's pair on metal2 at the other end. The
# lower leg jumps along the top and the upper leg along the bottom, so one metal2 track at
# each end is enough.
set order {}
for {set i 0} {$i < 40} {incr i} {lappend order [expr {$i % 4 == 1 || $i % 4 == 2 ? "B" : "A"}]}

proc node {k} {
    if {$k == 0} {return vss}
    if {$k == 40} {return vout}
    return t$k
}

# SELECT LOGIC AND TAP SWITCHES
# Name, model, w and l (um), nets {drain gate source}, as in the schematic.
set devices {}
foreach k {21 22 23 24} {
    lappend devices a${k}p pfet_01v8 0.42 0.5 [list s${k}b sel$k vin] a${k}n nfet_01v8 0.42 0.5 [list s${k}b sel$k vss]
    lappend devices b${k}p pfet_01v8 0.42 0.5 [list s$k s${k}b vin] b${k}n nfet_01v8 0.42 0.5 [list s$k s${k}b vss]
}
foreach k {21 22 23 24 20} {
    if {$k == 20} {
        set inputs {e21b e22b e23b e24b}
    } else {
        set inputs [list s$k {*}[lmap j {21 22 23 24} {expr {$j == $k ? [continue] : "s${j}b"}}]]
    }
    set stack [list e${k}b k${k}a k${k}b k${k}c vss]
    foreach input $inputs p {p q r s} n {n m l k} i {0 1 2 3} {
        lappend devices c$k$p pfet_01v8 0.42 0.5 [list e${k}b $input vin]
        lappend devices c$k$n nfet_01v8 0.42 0.5 [list [lindex $stack $i] $input [lindex $stack [expr {$i + 1}]]]
    }
    lappend devices d${k}p pfet_01v8 0.42 0.5 [list e$k e${k}b vin] d${k}n nfet_01v8 0.42 0.5 [list e$k e${k}b vss]
    lappend devices s${k}p pfet_01v8_lvt 2 0.35 [list t$k e${k}b fb] s${k}n nfet_01v8_lvt 2 0.15 [list t$k e$k fb]
}

# NMOS row below the PMOS row, each slice's devices together and in the same order in both
proc slice {k kind} {
    set stack [expr {$kind eq "n" ? {n m l k} : {p q r s}}]
    set names [expr {$k == 20 ? {} : [list a$k$kind b$k$kind]}]
    concat $names [lmap s $stack {expr {"c$k$s"}}] d$k$kind s$k$kind
}
set rows [list [list vss [concat {*}[lmap k {21 22 23 24 20} {slice $k n}]]] \
    [list vin [concat {*}[lmap k {21 22 23 24 20} {slice $k p}]]]]
set taps {t20 t21 t22 t23 t24}
set selects {sel21 sel22 sel23 sel24}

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
# One cut of each via from layer to layer, at its least size, in metal pads of at least half.
array set via_half {via1 0.13 via2 0.14 via3 0.16}
array set pad_half {m1 0.2 m2 0.2 m3 0.25 m4 0.25}
proc via_stack {from to x y half} {
    set layers {m1 via1 m2 via2 m3 via3 m4}
    foreach layer [lrange $layers [lsearch $layers $from] [lsearch $layers $to]] {
        set h [expr {[string match via* $layer] ? $::via_half($layer) : max($half, $::pad_half($layer))}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}
proc found {layers x1 y1 x2 y2} {
    select clear; box values $x1 $y1 $x2 $y2; select area $layers
    set b [select bbox]; select clear
    if {[llength $b] != 4} {error "no $layers in $x1 $y1 $x2 $y2 of [cellname list self]"}
    return $b
}
proc centre {b} {list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]}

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

# One MOS unit for each model and size, probed for its bounding box, its diffusion and its
# terminals {x y side}: drain, gate and source
foreach {name model w l nets} $devices {
    set device_nets($name) $nets
    set key "$model $w $l"; set unit($name) $key
    if {[info exists cell($key)]} continue
    units internal
    set cell($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 m 1 guard 0 botc 0]
    load $cell($key); units microns; select top cell
    set bb [box values]; lassign $bb x1 y1 x2 y2
    set core [found pdiff,ndiff {*}$bb]; lassign $core d1 e1 d2 e2
    set xm [expr {($d1 + $d2) / 2.0}]
    set terms {}
    foreach {b side} [list [found m1 $d1 $e1 $xm $e2] bottom [found m1 $x1 $e2 $x2 $y2] top \
            [found m1 $xm $e1 $d2 $e2] bottom] {
        lappend terms [list {*}[centre $b] $side]
    }
    set probe($key) [list $bb $core $terms $model]
}

# FRAME
# Bottom to top: vss bar over the ring's lower side, the row, the ring's upper side, vout
# bar, the tap lines, the select logic, the select pins and the vin bar. Left to right: fb
# bar, bypass capacitor, ring around the row, vout riser.
set ring_y1 0.28           ;# keeps the tap implant above y = 0
set row_y [expr {$ring_y1 + 0.26 + 0.12 + $clear + $res_half_h}]
set ring_y2 [expr {$row_y + $res_half_h + $clear + 0.12}]
set cap_h [expr {$cap_y2 - $cap_y1}]
set cap_left 1.2
set cap_bottom [expr {$bar + 0.3}]
set vout_y1 [expr {max($ring_y2 + 0.26 + 0.12 + 0.3, $cap_bottom + $cap_h + 1.3)}]  ;# metal3 1.2 from the bottom plate
set vout_y2 [expr {$vout_y1 + $bar}]
set ring_x1 [expr {$cap_left + $cap_x2 - $cap_x1 + 1.0 + 0.12}]
set x0 [expr {$ring_x1 + 0.26 + 0.12 + 1.2 + $res_half_w}]
proc slot_x {s} {expr {$::x0 + $s * $::pitch}}
set ring_x2 [expr {[slot_x 41] + $res_half_w + 1.2 + 0.12}]
set riser_x1 [expr {$ring_x2 + 0.26 + 0.12 + 0.3}]
set riser_x2 [expr {$riser_x1 + $bar}]
set line_y [expr {$vout_y2 + 1.0}]  ;# lowest tap line, one a tap every 0.9
set logic_y [expr {$line_y + [llength $taps] * 0.9 + 0.6}]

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

        # Stub beyond the pads on each tap, where its line rises on metal3
        if {$net in $taps} {
            set xs [expr {($xa + $xb) / 2.0}]
            set y_far [expr {$row_y + $sign * ($res_half_h + 0.8)}]
            rect $stub_layer [expr {$xs - 0.13}] [expr {min($y_stub, $y_far)}] [expr {$xs + 0.13}] [expr {max($y_stub, $y_far)}]
            box values [on_grid [expr {$xs - 0.13}]] [on_grid [expr {min($y_far, $y_far - $sign * 0.4)}]] \
                [on_grid [expr {$xs + 0.13}]] [on_grid [expr {max($y_far, $y_far - $sign * 0.4)}]]
            label $net c [expr {$stub_layer eq "m1" ? "metal1" : "metal2"}]
            via_stack $stub_layer m3 $xs $y_far 0.2
            set tap_foot($net) [list $xs $y_far]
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
rect m4 [expr {$cap_xc - 1.5}] [expr {$cap_top - 2.0}] [expr {$cap_xc + 1.5}] $vout_y2
rect m3 [expr {$cap_xc - 1.5}] $vout_y1 [expr {$cap_xc + 1.5}] $vout_y2
rect via3 [expr {$cap_xc - 1.4}] [expr {$vout_y1 + 0.1}] [expr {$cap_xc - 0.2}] [expr {$vout_y2 - 0.1}]
rect via2 [expr {$cap_xc + 0.2}] [expr {$vout_y1 + 0.1}] [expr {$cap_xc + 1.4}] [expr {$vout_y2 - 0.1}]

# SELECT LOGIC
# The rows are drawn in the manner of ldo_core. Every terminal drops on metal1 to a metal2
# track beside its row (drain and source below, gate above). A net with tracks in more than
# one place rises on a metal3 column of its own, placed near its terminals, so that the tracks
# stay short and pack.
set gap 0.4            ;# between the diffusions of neighbouring units
set track_pitch 0.66
set band 0.5           ;# between the units and their tracks
set row_gap 1.4
set column_pitch 0.9
set logic_x0 1.5       ;# left end of the rows

set rowunits {}
foreach row $rows {
    lassign $row body pattern
    set x $logic_x0; set placed {}
    foreach d $pattern {
        lassign $probe($unit($d)) bb core
        lappend placed [list $unit($d) $x $device_nets($d) $d]
        set x [expr {$x + [lindex $core 2] - [lindex $core 0] + $gap}]
    }
    lappend rowunits [list $body $placed [expr {$x - $gap}]]
}
set logic_x1 [tcl::mathfunc::max {*}[lmap row $rowunits {lindex $row 2}]]
set width [expr {max($riser_x2, $logic_x1 + 1.0)}]

# COLUMNS
# Levels: 0 under the rows (tap and fb lines, the ring), 1 and 2 the rows, 3 over them (select
# pins, vin bar). Two columns may share an x only if their levels do not overlap. A column
# that reaches level 0 keeps clear of the taps' risers and of the vout sense at the bar's end.
set depth 0
foreach row $rowunits {
    incr depth
    lassign $row body placed
    lappend places($body) "$depth tap"; lappend spots($body) [expr {$logic_x0 + 5.0}]
    foreach u $placed {
        lassign $u key x nets
        lassign $probe($key) bb core terms
        foreach term $terms n $nets {
            lappend places($n) "$depth [lindex $term 2]"
            lappend spots($n) [expr {$x - [lindex $core 0] + [lindex $term 0]}]
        }
    }
}
foreach n [list fb vss {*}$taps] {lappend places($n) "0 line"}
foreach n [list vin {*}$selects] {lappend places($n) "3 pin"}
set spots(vss) [list [expr {$ring_x1 + 3.0}]]
set feet [lmap n $taps {lindex $tap_foot($n) 0}]
set taken {}
foreach n [lsort [array names places]] {
    set levels [lmap p $places($n) {lindex $p 0}]
    if {[llength [lsort -unique $places($n)]] < 2} continue
    set lo [tcl::mathfunc::min {*}$levels]; set hi [tcl::mathfunc::max {*}$levels]
    set want [expr {round(([tcl::mathfunc::min {*}$spots($n)] + [tcl::mathfunc::max {*}$spots($n)]) / 2.0 / $column_pitch)}]
    for {set step 0} {$step < 200} {incr step} {
        set slot [expr {$want + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        set x [expr {$slot * $column_pitch}]
        if {$x < $logic_x0 || $x > $logic_x1} continue
        if {$n eq "vss" && ($x < $ring_x1 + 1.0 || $x > $ring_x2 - 1.0)} continue
        if {$lo == 0 && ($x > $width - 5.0 || [llength [lmap f $feet {expr {abs($f - $x) < 1.0 ? 1 : [continue]}}]])} continue
        set clash 0
        foreach other $taken {
            lassign $other s l h
            if {$s == $slot && $l <= $hi && $lo <= $h} {set clash 1; break}
        }
        if {!$clash} break
    }
    if {$clash || $step == 200} {error "no column for $n"}
    lappend taken [list $slot $lo $hi]
    set col($n) $x
}

# Tracks of one side of a row, packed left edge first: {net xl xr track}, and their number
proc pack_tracks {spans} {
    set last {}; set out {}
    foreach s [lsort -real -index 1 $spans] {
        lassign $s n xl xr
        set t 0
        while {$t < [llength $last] && [lindex $last $t] + 0.8 > $xl} {incr t}
        if {$t == [llength $last]} {lappend last $xr} else {lset last $t $xr}
        lappend out [list $n $xl $xr $t]
    }
    return [list [llength $last] $out]
}

# ROWS
set y $logic_y
foreach row $rowunits {
    lassign $row body placed row_w
    set rx1 $logic_x0; set rx2 $row_w
    set ht 0; set pins {}
    foreach u $placed {
        lassign $u key x nets
        lassign $probe($key) bb core terms
        set ox [expr {$x - [lindex $core 0]}]; set oy [expr {-[lindex $bb 1]}]
        set ht [expr {max($ht, [lindex $bb 3] - [lindex $bb 1])}]
        foreach term $terms n $nets {
            lappend pins [list $n [expr {$ox + [lindex $term 0]}] [expr {$oy + [lindex $term 1]}] [lindex $term 2]]
        }
    }
    foreach side {bottom top} {
        set spans {}
        foreach n [lsort -unique [lmap p $pins {expr {[lindex $p 3] eq $side ? [lindex $p 0] : [continue]}}]] {
            set xs [lmap p $pins {expr {[lindex $p 0] eq $n && [lindex $p 3] eq $side ? [lindex $p 1] : [continue]}}]
            if {[info exists col($n)]} {lappend xs $col($n)}
            lappend spans [list $n [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        lassign [pack_tracks $spans] ntracks($side) packed($side)
    }
    set ydev [expr {$y + $band + $ntracks(bottom) * $track_pitch}]
    set ytop [expr {$ydev + $ht}]
    set ytap [expr {$ytop + $band + $ntracks(top) * $track_pitch + 0.3}]

    # units
    foreach u $placed {
        lassign $u key x nets name
        lassign $probe($key) bb core
        set ux [on_grid [expr {$x - [lindex $core 0] + [lindex $bb 0]}]]
        box values $ux [on_grid $ydev] $ux [on_grid $ydev]
        select cell [getcell $cell($key)]
        identify XM$name
    }

    # tracks and stubs
    foreach side {bottom top} {
        foreach s $packed($side) {
            lassign $s n xl xr t
            set yc [expr {$side eq "bottom" ? $ydev - $band - 0.18 - $t * $track_pitch : $ytop + $band + 0.18 + $t * $track_pitch}]
            set trk($side,$n) $yc
            rect m2 [expr {$xl - 0.2}] [expr {$yc - 0.18}] [expr {$xr + 0.2}] [expr {$yc + 0.18}]
            if {[info exists col($n)]} {via_stack m2 m3 $col($n) $yc 0.2; lappend ys($n) $yc}
        }
    }
    foreach p $pins {
        lassign $p n px py side
        set py [expr {$ydev + $py}]
        set yc $trk($side,$n)
        rect m1 [expr {$px - 0.13}] [expr {min($py, $yc - 0.18)}] [expr {$px + 0.13}] [expr {max($py, $yc + 0.18)}]
        via $px $yc
    }

    # body tap
    set well [string match p* [lindex $probe([lindex $placed 0 0]) 3]]
    set c [list [expr {$rx1 + 0.12}] $ytap [expr {$rx2 - 0.12}] [expr {$ytap + 0.26}]]
    lassign $c c1 c2 c3 c4
    rect li [expr {$c1 - 0.08}] [expr {$c2 - 0.08}] [expr {$c3 + 0.08}] [expr {$c4 + 0.08}]
    rect [expr {$well ? "nsd" : "psd"}] [expr {$c1 - 0.12}] [expr {$c2 - 0.12}] [expr {$c3 + 0.12}] [expr {$c4 + 0.12}]
    rect [expr {$well ? "nsc" : "psc"}] {*}$c
    rect m1 [expr {$c1 - 0.06}] [expr {$c2 - 0.06}] [expr {$c3 + 0.06}] [expr {$c4 + 0.06}]
    rect mcon {*}$c
    rect m2 [expr {$c1 - 0.06}] [expr {$c2 - 0.05}] [expr {$c3 + 0.06}] [expr {$c4 + 0.05}]
    rect via1 {*}$c
    via_stack m2 m3 $col($body) [expr {$ytap + 0.13}] 0.2; lappend ys($body) [expr {$ytap + 0.13}]
    set y [expr {$ytap + 0.26 + 0.12 + 0.2}]
    if {$well} {rect nwell [expr {$rx1 - 0.3}] $ydev [expr {$rx2 + 0.3}] $y}
    set y [expr {$y + $row_gap}]
}

# TAP LINES
# Each tap rises on metal3 from its stub and turns on metal4 to its column. The two metals
# cross without contact, so the order of the taps along the row does not matter.
foreach n $taps line [lsearch -all $taps *] {
    lassign $tap_foot($n) x foot
    set yl [expr {$line_y + $line * 0.9}]
    rect m3 [expr {$x - 0.2}] $foot [expr {$x + 0.2}] $yl
    via_stack m3 m4 $x $yl 0.2
    rect m4 [expr {min($x, $col($n)) - 0.2}] [expr {$yl - 0.2}] [expr {max($x, $col($n)) + 0.2}] [expr {$yl + 0.2}]
    via_stack m3 m4 $col($n) $yl 0.2
    lappend ys($n) $yl
}

# FB, VSS, SELECT PINS AND VIN
# fb returns on the line above the taps and drops on metal1 across the vout bar onto its own
# bar. Metal3 there would come within 1.34 um of the bypass plate. vss drops onto the ring's
# upper side.
set yl [expr {$line_y + [llength $taps] * 0.9}]
set fb_y [expr {$vout_y2 + 0.6}]
rect m1 0.12 [expr {$vout_y1 - 0.9}] 0.48 $fb_y
via 0.3 [expr {$vout_y1 - 0.7}]
via_stack m1 m3 0.3 $fb_y 0.2
rect m3 0.05 $fb_y 0.55 $yl
via_stack m3 m4 0.3 $yl 0.25
rect m4 0.1 [expr {$yl - 0.2}] [expr {$col(fb) + 0.2}] [expr {$yl + 0.2}]
via_stack m3 m4 $col(fb) $yl 0.2
lappend ys(fb) $yl
via_stack m1 m3 $col(vss) $ring_m1(top) 0.2
lappend ys(vss) $ring_m1(top)
foreach n $selects {
    set pin_y [expr {$y + 0.18}]
    rect m2 0 [expr {$pin_y - 0.18}] [expr {$col($n) + 0.2}] [expr {$pin_y + 0.18}]
    via_stack m2 m3 $col($n) $pin_y 0.2; lappend ys($n) $pin_y
    set select_pin($n) [list 0 [expr {$pin_y - 0.18}] 0.6 [expr {$pin_y + 0.18}]]
    set y [expr {$y + 0.8}]
}
set vin_y1 [expr {$y + 0.2}]
set height [expr {$vin_y1 + $bar}]
via_stack m2 m3 $col(vin) [expr {$vin_y1 + $bar / 2.0}] 0.2
lappend ys(vin) [expr {$vin_y1 + $bar / 2.0}]

foreach n [array names col] {
    set lo [tcl::mathfunc::min {*}$ys($n)]; set hi [tcl::mathfunc::max {*}$ys($n)]
    rect m3 [expr {$col($n) - 0.25}] [expr {$lo - 0.25}] [expr {$col($n) + 0.25}] [expr {$hi + 0.25}]
}

# PORT BARS AND ENDS
# vout leaves the row at its right end on the bottom track.
rect m2 0 0 $width $bar
rect via1 [expr {$ring_x1 + 0.1}] $ring_y1 [expr {$ring_x2 - 0.1}] [expr {$ring_y1 + 0.26}]
rect m2 0 $vout_y1 $width $vout_y2
rect m2 0 [expr {$bar + 0.4}] $bar [expr {$vout_y1 - 0.4}]
lassign $end(vout) s y
via [slot_x $s] $y
rect m2 [expr {[slot_x $s] - 0.2}] [expr {$y - 0.18}] $riser_x2 [expr {$y + 0.18}]
rect m2 $riser_x1 $y $riser_x2 $vout_y1
rect m2 0 $vin_y1 $width $height

set i 0
foreach {net x1 y1 x2 y2} [list \
        vout 0 $vout_y1 $width $vout_y2 \
        fb 0 [expr {$bar + 0.4}] $bar [expr {$vout_y1 - 0.4}] \
        vss 0 0 $width $bar \
        vin 0 $vin_y1 $width $height] {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $net c metal2
    port make [incr i]
}
foreach net $selects {
    lassign $select_pin($net) x1 y1 x2 y2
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
