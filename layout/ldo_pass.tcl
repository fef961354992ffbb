# ARRAY
# Four rows of 32 fingers, each row turned a quarter turn so that its fingers run across the
# cell. Every row's source then rises straight to vin on its own metal3 strip and the drains
# cross to vout on one metal4 plate. Eight rows of 16 would double the distance the drain
# current crosses on metal4 and the length of the gate spines.
set rows 4
set fingers 32
set finger_w 5
set finger_l 0.15

# GEOMETRY (um)
set x0 3.2                   ;# left edge of the first row's diffusion
set y0 2.3                   ;# bottom edge of the diffusion
set gate_in 0.205            ;# gate bar, from the diffusion edge
set gate_out 0.735
set tap_offset 1.175         ;# tap centre, from the diffusion edge
set spine 1.5                ;# gate bars along the left, bottom and top edges
set port_bar 3.0             ;# vin and vout bars
set row_pitch [expr {$finger_w + 2 * $tap_offset}]

proc on_grid {v} {expr {round($v * 200) / 200.0}}
proc rect {layer x1 y1 x2 y2} {box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]; paint $layer}
proc found {layers x1 y1 x2 y2} {
    select clear; box values $x1 $y1 $x2 $y2; select area $layers
    set b [select bbox]; select clear
    if {[llength $b] != 4} {error "no $layers in $x1 $y1 $x2 $y2 of [cellname list self]"}
    return $b
}

# GENERATED ROW
# Probed unturned: its diffusion, the first and last source/drain strips and the gate pads.
units internal   ;# as the generators expect
set device [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $finger_w l $finger_l \
    nf $fingers m 1 guard 0]
load $device; units microns; select top cell
lassign [box values] bx1 by1 bx2 by2
lassign [found pdiff $bx1 $by1 $bx2 $by2] d1 e1 d2 e2
set first [found m1 [expr {$d1 - 0.1}] [expr {$e1 + 1}] [expr {$d1 + 0.3}] [expr {$e2 - 1}]]
set last [found m1 [expr {$d2 - 0.3}] [expr {$e1 + 1}] [expr {$d2 + 0.1}] [expr {$e2 - 1}]]
set strip0 [expr {([lindex $first 0] + [lindex $first 2]) / 2.0 - $d1}]
set strip_pitch [expr {(([lindex $last 0] + [lindex $last 2]) / 2.0 - $d1 - $strip0) / $fingers}]
set pads [found m1 $d1 $e2 $d2 $by2]
if {abs([lindex $pads 1] - $e2 - $gate_in) > 0.001 || [lindex $pads 3] - $e2 > $gate_out} {
    error "gate pads of $device at [lindex $pads 1] [lindex $pads 3], not in the gate bar"
}
set span [expr {$d2 - $d1}]  ;# length of a row

# CELL OUTLINE
set x_last [expr {$x0 + ($rows - 1) * $row_pitch}]
set gate_right [expr {$x_last + $finger_w + $gate_out}]
set tap_right [expr {$x_last + $finger_w + $tap_offset}]
set y_top [expr {$y0 + $span}]
set width [on_grid [expr {$tap_right + 0.8}]]
set height [on_grid [expr {$y_top + 0.65 + $port_bar}]]
set bar_bottom [expr {$height - $port_bar}]

load ldo_pass; units microns; drc off

# ROWS
for {set r 0} {$r < $rows} {incr r} {
    set x [expr {$x0 + $r * $row_pitch}]
    box values [on_grid [expr {$x - $by2 + $e2}]] [on_grid [expr {$y0 - $d1 + $bx1}]] \
        [on_grid [expr {$x - $by2 + $e2}]] [on_grid [expr {$y0 - $d1 + $bx1}]]
    select cell [getcell $device 90]
    identify row_$r
    lappend row_x $x
}

# NWELL TAPS
# A tap column on both sides of every row keeps each p+ finger within 3.7 um of a tap. Taps on
# the array's two outer edges alone would leave the middle rows near the 15 um of LU.3.
set taps [list [expr {$x0 - $tap_offset}]]
foreach x $row_x {lappend taps [expr {$x + $finger_w + $tap_offset}]}
foreach t $taps {
    rect nsd [expr {$t - 0.25}] [expr {$y0 - 0.3}] [expr {$t + 0.25}] [expr {$y_top + 0.3}]
    rect nsc [expr {$t - 0.085}] [expr {$y0 - 0.15}] [expr {$t + 0.085}] [expr {$y_top + 0.15}]
    rect li [expr {$t - 0.165}] [expr {$y0 - 0.23}] [expr {$t + 0.165}] [expr {$y_top + 0.23}]
    rect mcon [expr {$t - 0.085}] $y0 [expr {$t + 0.085}] $y_top
    rect m1 [expr {$t - 0.3}] [expr {$y0 - 0.5}] [expr {$t + 0.3}] [expr {$y_top + 0.5}]
    rect m2 [expr {$t - 0.3}] [expr {$y0 - 0.5}] [expr {$t + 0.3}] [expr {$y_top + 0.5}]
    rect via1 [expr {$t - 0.13}] [expr {$y0 - 0.3}] [expr {$t + 0.13}] [expr {$y_top + 0.3}]
    rect via2 [expr {$t - 0.14}] [expr {$y0 - 0.3}] [expr {$t + 0.14}] [expr {$y_top + 0.3}]
}
rect nwell [expr {[lindex $taps 0] - 0.45}] [expr {$y0 - 0.55}] [expr {[lindex $taps end] + 0.45}] \
    [expr {$y_top + 0.55}]

# SOURCE AND DRAIN STRAPS
# Sized for 5 mA at 85 C by the kit's technology LEF (sky130_fd_sc_hd, nominal), DCCURRENTDENSITY
# of each layer at Tj = 90 C: metal1 and metal2 2.8 mA/um, metal3 and metal4 6.8 mA/um, via
# 0.29 mA, via2 and via3 0.48 mA a cut. Each net then needs at least 18 via1 and 11 via2 cuts (the
# drain also 11 via3) and 0.74 um of metal3 or metal4 at its port bar. A row carries 1.25 mA
# on 2.25 um metal2 stripes and over 4 um of metal3, with about 200 via1, 80 drain via2, 80 via3
# and 190 source via2 cuts. The drain strips take via1 on the left half of a row and the source
# strips on the right half, and the drain's via2 and via3 sit side by side in its metal3 strip.
set r 0
foreach x $row_x {
    rect m2 [expr {$x + 0.1}] $y0 [expr {$x + 2.35}] $y_top
    rect m2 [expr {$x + 2.65}] $y0 [expr {$x + 4.9}] $y_top
    for {set j 0} {$j <= $fingers} {incr j} {
        set y [expr {$y0 + $strip0 + $j * $strip_pitch}]
        if {$j % 2} {
            rect via1 [expr {$x + 0.2}] [expr {$y - 0.13}] [expr {$x + 2.25}] [expr {$y + 0.13}]
        } else {
            rect via1 [expr {$x + 2.75}] [expr {$y - 0.13}] [expr {$x + 4.8}] [expr {$y + 0.13}]
        }
    }
    rect m3 [expr {$x + 0.1}] $y0 [expr {$x + 2.3}] $y_top
    rect via2 [expr {$x + 0.15}] [expr {$y0 + 0.05}] [expr {$x + 0.95}] [expr {$y_top - 0.05}]
    rect via3 [expr {$x + 1.25}] [expr {$y0 + 0.05}] [expr {$x + 2.25}] [expr {$y_top - 0.05}]
    # metal3 strips stand 0.4 um apart, the spacing of a wire over 3 um wide
    set source_right [expr {$r < $rows - 1 ? $x + $row_pitch - 0.3 : $width - 0.2}]
    rect m3 [expr {$x + 2.7}] [expr {$y0 - 0.6}] $source_right $bar_bottom
    rect via2 [expr {$x + 2.75}] [expr {$y0 + 0.05}] [expr {$x + 4.8}] [expr {$y_top - 0.05}]
    incr r
}
rect m3 [expr {$spine + 0.1}] [expr {$y0 - 0.6}] [expr {$x0 - 0.3}] $bar_bottom
rect m4 [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] $width [expr {$y_top + 0.3}]

# GATE
# At this pitch the generator contacts each finger at one end only, alternately on the two
# edges of the row. Both edges carry a metal1 bar over the pads, doubled on metal2 and fed from
# the bottom and top spines, which join the gate bar on the left edge.
foreach x $row_x {
    foreach g [list [expr {$x - $gate_out}] [expr {$x + $finger_w + $gate_in}]] {
        set g2 [expr {$g + $gate_out - $gate_in}]
        rect m1 $g [expr {$y0 - 0.2}] $g2 [expr {$y_top + 0.2}]
        rect m2 $g [expr {$spine / 2}] $g2 [expr {$bar_bottom + $spine / 2}]
        rect via1 [expr {$g + 0.135}] $y0 [expr {$g2 - 0.135}] $y_top
    }
}
rect m2 0 0 $gate_right $spine
rect m2 0 [expr {$bar_bottom + 0.4}] $gate_right [expr {$bar_bottom + 0.4 + $spine}]

# PORTS
# vin, gate and vout, the order of .subckt ldo_pass
set bars [list \
    vin  metal3 0 $bar_bottom $width $height \
    gate metal2 0 0 $spine $height \
    vout metal4 [expr {$width - $port_bar}] 0 $width $height]
set i 0
foreach {name layer x1 y1 x2 y2} $bars {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr i]
}

# OUTPUT
select top cell
puts "ldo_pass: [box values] um"
file mkdir build/layout
gds write build/layout/ldo_pass.gds
quit -noprompt
