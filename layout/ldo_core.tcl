# DEVICES
# Name, model, unit w and l (um), units, nets (drain gate source, or a resistor's two ends).
# A MOS device is drawn as its units in parallel (w each) and a resistor as its units in
# series (l is the whole length), so a new count or size is an edit of this table alone.
# Nets take their names from the cells. The soft-start's x is named s_x to keep it apart from
# the amplifier's x.
# A MOS capacitor is an nfet with its gate on the node and drain and source on vss.
set devices {
    b_M3    pfet_01v8          1     2     4   {pbias pbias vin}
    b_M4    pfet_01v8          1     2     4   {nbias pbias vin}
    b_M1    nfet_01v8          3     2     4   {nbias nbias vss}
    b_M2    nfet_01v8          3     2    16   {pbias nbias tail}
    b_R1    res_high_po_0p69   0.69 27     1   {tail vss}
    b_S2    pfet_01v8          0.42 15     1   {sense nbias vin}
    b_S3    nfet_01v8          3     2     1   {sense nbias vss}
    b_S1    nfet_01v8          0.42  4     1   {pbias sense vss}
    s_Muv   pfet_01v8_lvt      0.42  1     1   {uv vref vin}
    s_Mus   nfet_01v8          0.42  0.5   1   {uv vref vss}
    s_Mup   pfet_01v8          0.42  1     1   {low uv vin}
    s_Mun   nfet_01v8          0.42  1     1   {low uv vss}
    s_Mrl   nfet_01v8          1     1     1   {r low vss}
    s_Mdp   pfet_01v8          0.42 15     1   {dead nbias vin}
    s_Mdn   nfet_01v8          3     2     1   {dead nbias vss}
    s_Cr    nfet_01v8         10    10     7   {vss r vss}
    s_Mrs   nfet_01v8          1     1     1   {r dead vss}
    s_Mrf   pfet_01v8          0.42  1     1   {r ramping vin}
    s_Mvt   pfet_01v8          1     8     1   {cv pbias vin}
    s_Mva   pfet_01v8_lvt      2     2     1   {g vref cv}
    s_Mvb   pfet_01v8_lvt      2     2     1   {dx s_x cv}
    s_Mla   nfet_01v8          1     4     1   {dx dx vss}
    s_Mlb   nfet_01v8          1     4     1   {g dx vss}
    s_Mvp   pfet_01v8          2     4     8   {s_x g vin}
    s_Mvo   pfet_01v8          2     4     1   {r g vin}
    s_Rr    res_high_po_0p69   0.69 390   15   {s_x vss}
    s_Mvs   pfet_01v8          0.42  1     1   {g ramping vin}
    s_Msw   nfet_01v8_lvt      2     0.5  10   {vref r vrs}
    s_Mhd   nfet_01v8          0.42  1     1   {vrs hold vss}
    s_Mhp   pfet_01v8          0.42  4     1   {hold r vin}
    s_Mhn   nfet_01v8_lvt      1     1     1   {hold r vss}
    s_Mrp   pfet_01v8_lvt      0.42  1     1   {ramping r vin}
    s_Mrn   nfet_01v8          0.42  8     1   {ramping nbias vss}
    s_Mvr   nfet_01v8          0.42  1     1   {vrs ramping vk}
    s_Mvk   nfet_01v8          0.42  2     1   {vk nbias vss}
    s_Mtk   nfet_01v8          0.42 16     1   {timer nbias vss}
    s_Mtc   nfet_01v8          0.42  1     1   {timer d1 tc}
    s_Mtl   nfet_01v8          0.42  8     1   {tc nbias vss}
    s_Ct    nfet_01v8          4     4     1   {vss timer vss}
    s_Ma1p  pfet_01v8          0.42  2     1   {d1 timer vin}
    s_Ma1n  nfet_01v8          0.42  2     1   {d1 timer vss}
    s_Ma2p  pfet_01v8          0.42  2     1   {dropout d1 vin}
    s_Ma2n  nfet_01v8          0.42  2     1   {dropout d1 vss}
    a_Mt1   pfet_01v8          1     4     1   {cs1 pbias vin}
    a_Mi1a  pfet_01v8_lvt      2     8     2   {n1d fb cs1}
    a_Mi1b  pfet_01v8_lvt      2     8     2   {n1 vrs cs1}
    a_Ml1a  nfet_01v8          1    10     2   {n1d n1d vss}
    a_Ml1b  nfet_01v8          1    10     2   {n1 n1d vss}
    a_Mck   pfet_01v8          1     2     1   {k pbias vin}
    a_Mcl   nfet_01v8          1     4     1   {kd vc n1}
    a_Mkd   pfet_01v8_lvt      4     1     1   {kd kd k}
    a_Mkm   pfet_01v8_lvt      1     1     1   {timer kd k}
    a_Mcv   pfet_01v8          1     6     1   {vc pbias vin}
    a_Mcs   nfet_01v8          4     1     2   {vc vc cr}
    a_Mcr   nfet_01v8          5     5     8   {cr cr vss}
    a_Msn   nfet_01v8          1     0.5   1   {x n2 vss}
    a_Msp   pfet_01v8          1    12     1   {x pbias vin}
    a_Mcd   nfet_01v8          1     1     1   {x x vss}
    a_Mca   nfet_01v8          1     1     1   {n1 x vss}
    a_Mp2   pfet_01v8          1     2    12   {n2 pbias vin}
    a_M2    nfet_01v8          5     5     8   {n2 n1 vss}
    a_Md2   nfet_01v8          2     1     1   {n2 n2 vss}
    a_Mtf2  pfet_01v8          1     2    12   {cs2 pbias vin}
    a_Mf2a  pfet_01v8_lvt      1.5   1     2   {f2d vrs cs2}
    a_Mf2b  pfet_01v8_lvt      1.5   1     2   {n2 fb cs2}
    a_Mf2la nfet_01v8          2     2     2   {f2d f2d vss}
    a_Mf2lb nfet_01v8          2     2     2   {n2 f2d vss}
    a_M3    nfet_01v8          5     0.5   4   {gate n2 vss}
    a_R3    res_high_po_0p35   0.35 20     1   {vin gate}
    a_Mrep  pfet_01v8          3.75  0.15  2   {rep gate vin}
    a_Mrc   pfet_01v8_lvt      5     0.5   2   {gate vref rep}
    a_Mtf3  pfet_01v8          1     2    30   {cs3 pbias vin}
    a_Mf3a  pfet_01v8_lvt      1.5   0.5   4   {a3 fb cs3}
    a_Mf3b  pfet_01v8_lvt      1.5   0.5   4   {b3 vrs cs3}
    a_Mna   nfet_01v8          4     0.5   1   {a3 a3 vss}
    a_Mnao  nfet_01v8          4     0.5   2   {gate a3 vss}
    a_Mnb   nfet_01v8          4     0.5   1   {b3 b3 vss}
    a_Mnbo  nfet_01v8          4     0.5   2   {pm b3 vss}
    a_Mpd   pfet_01v8          8     0.5  12   {pm pm vin}
    a_Mpo   pfet_01v8          8     0.5  12   {gate pm vin}
}
set ports {vin vss vref fb gate dropout}  ;# the order of .subckt ldo_core

# ROWS
# Bottom to top, each with its body net and its units from left to right. spread interdigitates
# the devices by their counts, and centroid sets two devices of equal even count as ABBA. A
# dummy (-) takes the size of the unit to its left, or else to its right, and has every
# terminal on the body net. A PMOS with its body on its source (the input pairs) has a
# row, and so an n-well, to itself.
proc row {body args} {lappend ::rows [list $body [concat {*}$args]]}
set rows {}
proc all_rows {} {
    row vss - [spread b_M2 b_M1] b_S3 -
    row vss - [centroid a_Ml1a a_Ml1b] - b_S1 a_Mcl [spread a_Mcs]
    row vss - [spread a_M2 a_Mcr] - - [spread a_M3] -
    row vss - [spread a_Mnao a_Mna] [spread a_Mnbo a_Mnb] - - [centroid a_Mf2la a_Mf2lb] - [spread a_Msn a_Md2] -
    row vss [spread a_Mca a_Mcd] s_Mus s_Mun s_Mrl s_Mdn s_Mrs s_Mhd s_Mrn s_Mvr s_Mvk s_Mtk s_Mtc s_Mtl s_Ma1n s_Ma2n \
        [spread s_Msw] s_Mhn s_Mla s_Mlb
    row vss [spread s_Cr] s_Ct
    row vss [spread b_R1] [spread a_R3] [spread s_Rr]
    row vin - [spread b_M3 b_M4 a_Mtf2] - a_Mt1 a_Mcv a_Mck a_Msp b_S2
    row vin - [spread a_Mp2] -
    row vin - [spread a_Mtf3] -
    row vin - [spread a_Mpd a_Mpo] - [spread a_Mrep] [spread a_Mrc]
    row vin - [spread s_Mvp s_Mvo] - s_Mvt s_Mva s_Mvb s_Mup s_Mdp s_Mrf s_Mvs s_Mhp s_Ma1p s_Ma2p \
        a_Mkd a_Mkm s_Muv s_Mrp
    row cs1 - [centroid a_Mi1a a_Mi1b] -
    row cs2 - [centroid a_Mf2a a_Mf2b] -
    row cs3 - [spread a_Mf3a a_Mf3b] -
}

# GEOMETRY (um)
set track_pitch 0.66               ;# metal2 track pitch, tracks 0.36 wide
set gap(mos) 0.4; set gap(res) 1.0 ;# between the cores of neighbouring units
set band 0.5                       ;# between the units and their tracks
set row_gap 1.4                    ;# between rows, above the nwell spacing
set column_pitch 0.8               ;# channel column pitch

proc spread {args} {
    global count
    set total 0
    foreach d $args {incr total $count($d); set done($d) 0}
    for {set k 1} {$k <= $total} {incr k} {
        set best {}; set lag -1e9
        foreach d $args {
            set behind [expr {double($count($d)) * $k / $total - $done($d)}]
            if {$behind > $lag + 1e-9} {set best $d; set lag $behind}
        }
        incr done($best); lappend out $best
    }
    return $out
}
proc centroid {a b} {
    global count
    if {$count($a) != $count($b) || $count($a) % 2} {error "centroid needs equal even counts: $a $b"}
    for {set k 0} {$k < $count($a) / 2} {incr k} {lappend out $a $b $b $a}
    return $out
}
proc on_grid {v} {expr {round($v * 200) / 200.0}}
proc rect {layer x1 y1 x2 y2} {box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]; paint $layer}
proc via {x y} {rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
proc found {layers x1 y1 x2 y2} {
    select clear; box values $x1 $y1 $x2 $y2; select area $layers
    set b [select bbox]; select clear
    if {[llength $b] != 4} {error "no $layers in $x1 $y1 $x2 $y2 of [cellname list self]"}
    return $b
}
proc centre {b} {list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]}

# UNIT CELLS
# One generated cell for each model and unit size, probed for its bounding box, its core
# (diffusion, or the resistor body) and its terminals {x y side}: drain, gate and source, or
# the upper and lower end.
foreach {name model w l n nets} $devices {
    set count($name) $n; set net($name) $nets
    set kind($name) [expr {[string match res_* $model] ? "res" : "mos"}]
    set unit_l [expr {$kind($name) eq "res" ? $l / $n : $l}]
    set key "$model $w $unit_l"; set unit($name) $key
    if {[info exists cell($key)]} continue
    units internal   ;# as the generators expect
    if {$kind($name) eq "res"} {
        set cell($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $unit_l guard 0]
    } else {
        set cell($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $unit_l \
            nf 1 m 1 guard 0 botc 0]
    }
    load $cell($key); units microns; select top cell
    set bb [box values]; lassign $bb x1 y1 x2 y2
    if {$kind($name) eq "res"} {
        set core $bb; set ym [expr {($y1 + $y2) / 2.0}]
        set ends [list [found m1 $x1 $ym $x2 $y2] top [found m1 $x1 $y1 $x2 $ym] bottom]
    } else {
        set core [found pdiff,ndiff {*}$bb]; lassign $core d1 e1 d2 e2
        set xm [expr {($d1 + $d2) / 2.0}]
        set ends [list [found m1 $d1 $e1 $xm $e2] bottom [found m1 $x1 $e2 $x2 $y2] top \
            [found m1 $xm $e1 $d2 $e2] bottom]
    }
    set terms {}
    foreach {b side} $ends {lappend terms [list {*}[centre $b] $side]}
    set probe($key) [list $bb $core $terms $kind($name) $model]
}

# UNITS IN ROWS
# Each unit is {cell-key x nets name}, where x is its core's left edge in the row.
all_rows
set rowunits {}
foreach row $rows {
    lassign $row body pattern
    set x 0.0; set placed {}
    for {set i 0} {$i < [llength $pattern]} {incr i} {
        set d [lindex $pattern $i]
        if {$d eq "-"} {
            set j [expr {$i - 1}]
            if {$j < 0 || [lindex $pattern $j] eq "-"} {
                set j [lsearch -start $i -not -exact $pattern -]
            }
            set key $unit([lindex $pattern $j]); set nets [list $body $body $body]
            set tag "dummy"
        } else {
            set key $unit($d); set k [incr used($d)]; set tag "${d}_$k"
            set nets $net($d)
            if {$kind($d) eq "res"} {
                # unit k of the string runs from node k-1 to node k, alternately upward
                set a [expr {$k == 1 ? [lindex $nets 0] : "${d}_n[expr {$k - 1}]"}]
                set b [expr {$k == $count($d) ? [lindex $nets 1] : "${d}_n$k"}]
                set nets [expr {$k % 2 ? [list $a $b] : [list $b $a]}]
            }
        }
        lassign $probe($key) bb core terms kd
        lappend placed [list $key $x $nets $tag]
        set x [expr {$x + [lindex $core 2] - [lindex $core 0] + $gap($kd)}]
    }
    lappend rowunits [list $body $placed [expr {$x - $gap($kd)}]]
}
foreach {name model w l n nets} $devices {
    if {[incr used($name) 0] != $n} {error "$name has $used($name) units in the rows, not $n"}
}

# CHANNEL
# A column for each port and for each net with tracks in more than one place.
foreach row $rowunits {
    lassign $row body placed
    set here [list "$body tap"]
    foreach u $placed {
        lassign $u key x nets
        foreach t [lindex $probe($key) 2] n $nets {
            set side [lindex $t 2]
            if {!($side eq "top" && $n eq $body)} {lappend here "$n $side"}
        }
    }
    foreach h [lsort -unique $here] {incr tracks([lindex $h 0])}
}
set channel $ports
foreach n [lsort [array names tracks]] {
    if {$tracks($n) > 1 && $n ni $channel} {lappend channel $n}
}
set k 0
foreach n $channel {set col($n) [expr {0.5 + $k * $column_pitch}]; incr k}
set x0 [expr {0.5 + $k * $column_pitch + 1.0}]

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

# DRAWING
load ldo_core; units microns; box values 0 0 0 0
set y 0.0
foreach row $rowunits {
    lassign $row body placed width
    set rx1 $x0; set rx2 [expr {$x0 + $width}]
    # terminals, y from the units' common bottom
    set ht 0; set pins {}
    foreach u $placed {
        lassign $u key x nets
        lassign $probe($key) bb core terms kd model
        set ox [expr {$x0 + $x - [lindex $core 0]}]; set oy [expr {-[lindex $bb 1]}]
        set ht [expr {max($ht, [lindex $bb 3] - [lindex $bb 1])}]
        foreach t $terms n $nets {
            lappend pins [list $n [expr {$ox + [lindex $t 0]}] [expr {$oy + [lindex $t 1]}] [lindex $t 2]]
        }
    }
    foreach side {bottom top} {
        set spans {}
        foreach n [lsort -unique [lmap p $pins {expr {[lindex $p 3] eq $side ? [lindex $p 0] : [continue]}}]] {
            if {$side eq "top" && $n eq $body} continue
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
        lassign $u key x nets tag
        lassign $probe($key) bb core
        box values [on_grid [expr {$x0 + $x - [lindex $core 0] + [lindex $bb 0]}]] [on_grid $ydev] \
            [on_grid [expr {$x0 + $x - [lindex $core 0] + [lindex $bb 0]}]] [on_grid $ydev]
        select cell [getcell $cell($key)]
        if {$tag ne "dummy"} {identify $tag}
    }
    # tracks and stubs
    foreach side {bottom top} {
        foreach s $packed($side) {
            lassign $s n xl xr t
            set yc [expr {$side eq "bottom" ? $ydev - $band - 0.18 - $t * $track_pitch : $ytop + $band + 0.18 + $t * $track_pitch}]
            set trk($side,$n) $yc
            rect m2 [expr {$xl - 0.2}] [expr {$yc - 0.18}] [expr {$xr + 0.2}] [expr {$yc + 0.18}]
            if {[info exists col($n)]} {via $col($n) $yc; lappend ys($n) $yc}
        }
    }
    foreach p $pins {
        lassign $p n px py side
        set py [expr {$ydev + $py}]
        if {$side eq "top" && $n eq $body} {
            rect m1 [expr {$px - 0.13}] $py [expr {$px + 0.13}] [expr {$ytap + 0.13}]
            continue
        }
        set yc $trk($side,$n)
        rect m1 [expr {$px - 0.13}] [expr {min($py, $yc - 0.18)}] [expr {$px + 0.13}] [expr {max($py, $yc + 0.18)}]
        via $px $yc
    }
    # body tap, with its own track into the channel
    set well [string match p* [lindex $probe([lindex $placed 0 0]) 4]]
    set c [list [expr {$rx1 + 0.12}] $ytap [expr {$rx2 - 0.12}] [expr {$ytap + 0.26}]]
    lassign $c c1 c2 c3 c4
    rect li [expr {$c1 - 0.08}] [expr {$c2 - 0.08}] [expr {$c3 + 0.08}] [expr {$c4 + 0.08}]
    rect [expr {$well ? "nsd" : "psd"}] [expr {$c1 - 0.12}] [expr {$c2 - 0.12}] [expr {$c3 + 0.12}] [expr {$c4 + 0.12}]
    rect [expr {$well ? "nsc" : "psc"}] {*}$c
    rect m1 [expr {$c1 - 0.06}] [expr {$c2 - 0.06}] [expr {$c3 + 0.06}] [expr {$c4 + 0.06}]
    rect mcon {*}$c
    rect m2 [expr {$col($body) - 0.2}] [expr {$c2 - 0.05}] [expr {$c3 + 0.06}] [expr {$c4 + 0.05}]
    rect via1 {*}$c
    via $col($body) [expr {$ytap + 0.13}]; lappend ys($body) [expr {$ytap + 0.13}]
    set y [expr {$ytap + 0.26 + 0.12 + 0.2}]
    if {$well} {rect nwell [expr {$rx1 - 0.3}] $ydev [expr {$rx2 + 0.3}] $y}
    set y [expr {$y + $row_gap}]
}

# COLUMNS AND PORTS
foreach n $channel {
    set lo [tcl::mathfunc::min {*}$ys($n)]; set hi [tcl::mathfunc::max {*}$ys($n)]
    rect m1 [expr {$col($n) - 0.18}] [expr {$lo - 0.3}] [expr {$col($n) + 0.18}] [expr {$hi + 0.3}]
}
set i 0
foreach n $ports {
    set hi [tcl::mathfunc::max {*}$ys($n)]
    box values [on_grid [expr {$col($n) - 0.18}]] [on_grid [expr {$hi - 0.3}]] [on_grid [expr {$col($n) + 0.18}]] [on_grid [expr {$hi + 0.3}]]
    label $n c metal1
    port make [incr i]
}

# OUTPUT
select top cell
puts "ldo_core: [box values] um"
file mkdir build/layout
gds write build/layout/ldo_core.gds
quit -noprompt
