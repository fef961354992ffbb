# ARRAY
set nx 15                  ;# columns
set ny 11                  ;# rows, 165 plates as in cells/ldo_cout.spice
set plate 30               ;# w and l of each plate (um)

# GEOMETRY (um)
set bar 12                 ;# width of the vout bar (metal4 and metal5) and the vss bar (metal3)
set bar_gap 2              ;# from the vout bar to the bottom plates' metal3
set via_half 5             ;# half side of the via4 field at each mesh crossing
set ports {vout vss}       ;# the order of .subckt ldo_cout

# STRAP RESISTANCE
# Sheet and cut figures: metal3/4 0.047, metal5 0.0285 Ohm/sq, via4 0.38 Ohm a cut (the
# kit's Magic technology file, extract section). The plate pitch is 33.06 x 31.6 um.
#   vout: each column of top plates is one metal4 strip 29.6 um wide (0.050 Ohm a row
#   pitch), each row one metal5 stripe 29.6 um wide (0.032 Ohm a column pitch), with 36
#   via4 cuts (0.011 Ohm) at every crossing and 30 at the 12 um metal4 and metal5 bar.
#   Solved as a resistor grid, the farthest plate (top right) is 0.091 Ohm from the bar
#   taken whole and 0.11 Ohm from a point at its middle. One stripe alone would be 0.49 Ohm.
#   vss: the bottom plates are merged into one metal3 sheet (0.049 Ohm a column pitch,
#   0.045 Ohm a row pitch) that meets the bar along the bottom edge. The farthest plate
#   (top right) is 0.090 Ohm from the bar taken whole and 0.13 Ohm from a point at its middle.
# Current densities are from the kit's technology LEF (sky130_fd_sc_hd, nominal),
# DCCURRENTDENSITY of each layer. The vout bar carries 81 mA on metal4 alone and a crossing
# 90 mA (36 via4 cuts of 2.49 mA), far above the 5 mA load.

proc on_grid {v} {expr {round($v * 200) / 200.0}}
proc rect {layer x1 y1 x2 y2} {box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]; paint $layer}
proc bbox_of {layers} {
    select clear; select top cell; set all [box values]
    box values {*}$all; select area $layers
    set b [select bbox]; select clear
    if {[llength $b] != 4} {error "no $layers in [cellname list self]"}
    return $b
}

# PROBES
# One plate alone gives the size of its top contact and metal3, and the array then gives
# the pitch, so the straps follow whatever spacing the generator uses.
units internal
set single [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $plate l $plate \
    nx 1 ny 1 bconnect 1 tconnect 1]
set array [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $plate l $plate \
    nx $nx ny $ny bconnect 1 tconnect 1]
load $single; units microns
lassign [bbox_of mimcc] c1 c2 c3 c4
lassign [bbox_of m3] b1 b2 b3 b4
set contact_w [expr {$c3 - $c1}]; set contact_h [expr {$c4 - $c2}]
set m3_w [expr {$b3 - $b1}]; set m3_h [expr {$b4 - $b2}]
load $array; units microns
select top cell; lassign [box values] a1 a2 a3 a4
lassign [bbox_of m3] b1 b2 b3 b4
lassign [bbox_of mimcc] c1 c2 c3 c4
set pitch_x [expr {($b3 - $b1 - $m3_w) / ($nx - 1)}]
set pitch_y [expr {($b4 - $b2 - $m3_h) / ($ny - 1)}]

# PLACEMENT
# The array's metal3 starts bar_gap right of the vout bar and sits on the vss bar.
load ldo_cout; units microns
set dx [expr {$bar + $bar_gap - $b1}]; set dy [expr {$bar - $b2}]
box values 0 0 0 0
select cell [getcell $array]
move to [on_grid [expr {$a1 + $dx}]] [on_grid [expr {$a2 + $dy}]]
select clear
set width [on_grid [expr {$a3 + $dx}]]
set height [on_grid [expr {$a4 + $dy}]]
proc column_x {i} {expr {$::c1 + $::dx + $i * $::pitch_x}}
proc row_y {j} {expr {$::c2 + $::dy + $j * $::pitch_y}}

# BOTTOM PLATES
# The metal3 between plates is filled, so every bottom plate is one sheet with the vss bar.
rect m3 [expr {$b1 + $dx}] [expr {$b2 + $dy}] [expr {$b3 + $dx}] [expr {$b4 + $dy}]
rect m3 0 0 $width $bar

# TOP PLATE COLUMNS
# Metal4 fills the gap between plates of a column, over the whole width of the top contact.
for {set i 0} {$i < $nx} {incr i} {
    set x [column_x $i]
    rect m4 $x [row_y 0] [expr {$x + $contact_w}] [expr {[row_y [expr {$ny - 1}]] + $contact_h}]
}

# VOUT BAR
rect m4 0 0 $bar $height
rect m4 $bar [row_y 0] [column_x 0] [expr {[row_y [expr {$ny - 1}]] + $contact_h}]
rect m5 0 0 $bar $height

# METAL5 STRIPES
set right [expr {[column_x [expr {$nx - 1}]] + $contact_w}]
for {set j 0} {$j < $ny} {incr j} {
    set y [row_y $j]
    set ym [expr {$y + $contact_h / 2.0}]
    rect m5 0 $y $right [expr {$y + $contact_h}]
    rect via4 2 [expr {$ym - $via_half}] [expr {$bar - 2}] [expr {$ym + $via_half}]
    for {set i 0} {$i < $nx} {incr i} {
        set xm [expr {[column_x $i] + $contact_w / 2.0}]
        rect via4 [expr {$xm - $via_half}] [expr {$ym - $via_half}] [expr {$xm + $via_half}] [expr {$ym + $via_half}]
    }
}

# PORTS
box values 0 [on_grid [expr {$height / 2.0 - 1}]] $bar [on_grid [expr {$height / 2.0 + 1}]]
label vout c metal4
port make 1
box values [on_grid [expr {$width / 2.0 - 1}]] 0 [on_grid [expr {$width / 2.0 + 1}]] $bar
label vss c metal3
port make 2

# OUTPUT
select top cell
puts "ldo_cout: [box values] um, plate pitch $pitch_x x $pitch_y um"
file mkdir build/layout
gds write build/layout/ldo_cout.gds
quit -noprompt
