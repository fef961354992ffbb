# LEAVES
# Each leaf is drawn by its own script, so the top cell reads their GDS and probes each port bar
# where its script puts it.
set leaves {ldo_core ldo_pass ldo_divider ldo_cout}
foreach leaf $leaves {gds read build/layout/$leaf.gds}

proc on_grid {v} {expr {round($v * 200) / 200.0}}
proc rect {layer x1 y1 x2 y2} {box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]; paint $layer}
# One cut of each via from layer to layer, at its least size, in metal pads of at least half.
array set via_half {via1 0.13 via2 0.14 via3 0.16 via4 0.59}
array set pad_half {m1 0.2 m2 0.2 m3 0.25 m4 0.25 m5 0.9}
proc via_stack {from to x y half} {
    set layers {m1 via1 m2 via2 m3 via3 m4 via4 m5}
    set stack [lrange $layers [lsearch $layers $from] [lsearch $layers $to]]
    foreach layer $stack {
        if {[string match via* $layer]} {
            set h $::via_half($layer)
        } else {
            set h [expr {max($half, $::pad_half($layer))}]
            if {$layer eq "m4" && "via4" in $stack} {set h [expr {max($h, 0.8)}]}
        }
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}
proc found {cell layers x1 y1 x2 y2} {
    load $cell; units microns
    select clear; box values $x1 $y1 $x2 $y2; select area $layers
    set b [select bbox]; select clear
    if {[llength $b] != 4} {error "no $layers in $x1 $y1 $x2 $y2 of $cell"}
    return $b
}
proc labelled {cell net} {
    load $cell; units microns; box values 0 0 0 0
    findlabel $net
    set b [box values]
    if {$b eq {0 0 0 0}} {error "no label $net in $cell"}
    return $b
}
foreach leaf $leaves {
    load $leaf; units microns; select top cell
    set frame($leaf) [box values]
    lassign $frame($leaf) x1 y1 x2 y2
    set width($leaf) [expr {$x2 - $x1}]; set height($leaf) [expr {$y2 - $y1}]
}

# PORT BARS, EACH IN ITS LEAF'S OWN FRAME
# ldo_core: metal1 columns 0.8 um apart from x = 0.5, in the order of its ports
lassign $frame(ldo_core) k1 k2 k3 k4
set k 0
foreach net {vin vss vref fb gate} {
    set x [expr {0.5 + $k * 0.8}]; incr k
    set column($net) [found ldo_core m1 [expr {$x - 0.05}] $k2 [expr {$x + 0.05}] $k4]
}
lassign $frame(ldo_pass) p1 p2 p3 p4
set bar(pass,gate) [found ldo_pass m2 $p1 $p2 [expr {$p1 + 0.5}] $p4]
set bar(pass,vin) [found ldo_pass m3 $p1 [expr {$p4 - 2.9}] $p3 $p4]
lassign $frame(ldo_divider) d1 d2 d3 d4
# ldo_divider: each port by its label, on metal2
foreach net {fb vss vout vin sel21 sel22 sel23 sel24} {set bar(divider,$net) [labelled ldo_divider $net]}
lassign $frame(ldo_cout) c1 c2 c3 c4
# the vout bar's width where it runs alone, beside the vss bar under the first row of plates
set bar(cout,vout) [found ldo_cout m4 $c1 $c2 [expr {$c1 + 50.0}] [expr {$c2 + 10.0}]]
lset bar(cout,vout) 1 $c2; lset bar(cout,vout) 3 $c4

# FLOORPLAN (um)
# The capacitor array takes the right, with its vss bar on the macro's bottom edge. ldo_core sits
# at the bottom left, mirrored so that its port columns face the array, and ldo_pass above the
# core's column edge, against the array's vout bar and under the top edge where vin enters.
# ldo_divider sits above the core, at the far side from the pass, and senses vout at the pin.
# Its select pins leave on the macro's left edge.
set vss_bus 12                     ;# bottom bus, as the array's own vss bar
set core_y [expr {$vss_bus + 2.0}]
set channel 20                     ;# between the core's columns and the array
set cout_x [expr {$width(ldo_core) + $channel}]
set top [expr {$height(ldo_cout)}]
set pass_x [expr {$cout_x - $width(ldo_pass)}]
set pass_y [expr {$top - $height(ldo_pass)}]
set core_top [expr {$core_y + $height(ldo_core)}]
set divider_x 5.0
set divider_y [expr {$core_top + 18.0}]
if {$pass_y < $core_top + 30.0} {error "ldo_pass ([format %.1f $height(ldo_pass)] um) does not fit above the core"}
if {$divider_y + $height(ldo_divider) > $pass_y + $height(ldo_pass) - 12.0} {error "ldo_divider does not fit above the core"}

# Map a leaf's own x and y into the top cell. The core is mirrored left to right.
proc core_x {x} {expr {$::k3 - $x}}
proc core_y {y} {expr {$::core_y + $y - $::k2}}
proc place {leaf x y {orient {}}} {
    load ldo; units microns
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    if {$orient eq ""} {getcell $leaf} else {getcell $leaf $orient}
    select clear
}

load ldo; units microns
place ldo_core 0 $core_y h
place ldo_pass $pass_x $pass_y
place ldo_divider $divider_x $divider_y
place ldo_cout $cout_x 0
load ldo; units microns

foreach net {vin vss vref fb gate} {
    lassign $column($net) x1 y1 x2 y2
    set cx($net) [core_x [expr {($x1 + $x2) / 2.0}]]
    set cy1($net) [core_y $y1]; set cy2($net) [core_y $y2]
}
proc shift {b x y} {lassign $b x1 y1 x2 y2; list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]}
set pgate [shift $bar(pass,gate) [expr {$pass_x - $p1}] [expr {$pass_y - $p2}]]
set pvin [shift $bar(pass,vin) [expr {$pass_x - $p1}] [expr {$pass_y - $p2}]]
set dfb [shift $bar(divider,fb) [expr {$divider_x - $d1}] [expr {$divider_y - $d2}]]
set dvss [shift $bar(divider,vss) [expr {$divider_x - $d1}] [expr {$divider_y - $d2}]]
set dvout [shift $bar(divider,vout) [expr {$divider_x - $d1}] [expr {$divider_y - $d2}]]
set dvin [shift $bar(divider,vin) [expr {$divider_x - $d1}] [expr {$divider_y - $d2}]]
foreach net {sel21 sel22 sel23 sel24} {
    set dsel($net) [shift $bar(divider,$net) [expr {$divider_x - $d1}] [expr {$divider_y - $d2}]]
}
set cvout [shift $bar(cout,vout) [expr {$cout_x - $c1}] [expr {- $c2}]]

# Extend a core column in metal1 to y, then turn into metal2 there.
proc column_to {net y} {
    set x $::cx($net)
    rect m1 [expr {$x - 0.18}] [expr {min($y, $::cy1($net)) - 0.3}] [expr {$x + 0.18}] [expr {max($y, $::cy2($net)) + 0.3}]
    via_stack m1 m2 $x $y 0.2
}

# VSS
# One metal3 bus under the core and the array. The divider returns through the core's column.
set bus_x [expr {$cx(vss) - 6.0}]
rect m3 $bus_x 0 $cout_x $vss_bus
column_to vss 5.0
via_stack m2 m3 $cx(vss) 5.0 0.2
lassign $dvss v1 v2 v3 v4
set vss_y [expr {$divider_y - 4.0}]
column_to vss $vss_y
rect m2 [expr {$v3 - 1.0}] [expr {$vss_y - 0.2}] [expr {$cx(vss) + 0.2}] [expr {$vss_y + 0.2}]
rect m2 [expr {$v3 - 1.0}] [expr {$vss_y - 0.2}] [expr {$v3 - 0.6}] [expr {$v2 + 0.3}]

# VREF
# Under the core to a pin on the bottom edge, clear of the bus.
set vref_y 6.0
set vref_x 20.0
column_to vref $vref_y
rect m2 [expr {$vref_x - 0.2}] [expr {$vref_y - 0.2}] [expr {$cx(vref) + 0.2}] [expr {$vref_y + 0.2}]
rect m2 [expr {$vref_x - 0.2}] 0 [expr {$vref_x + 0.2}] [expr {$vref_y + 0.2}]

# FB
# Below the divider to its fb bar, away from the pass device and the gate line.
set fb_y [expr {$divider_y - 8.0}]
lassign $dfb f1 f2 f3 f4
set fb_x [expr {$f1 - 1.5}]
column_to fb $fb_y
rect m2 [expr {$fb_x - 0.2}] [expr {$fb_y - 0.2}] [expr {$cx(fb) + 0.2}] [expr {$fb_y + 0.2}]
rect m2 [expr {$fb_x - 0.2}] [expr {$fb_y - 0.2}] [expr {$fb_x + 0.2}] [expr {($f2 + $f4) / 2.0}]
rect m2 [expr {$fb_x - 0.2}] [expr {($f2 + $f4) / 2.0 - 0.2}] [expr {$f1 + 0.3}] [expr {($f2 + $f4) / 2.0 + 0.2}]

# GATE
# Up past the divider's lines, then across to the pass device's gate bar.
lassign $pgate g1 g2 g3 g4
set gate_y [expr {$pass_y - 4.0}]
column_to gate $gate_y
rect m2 [expr {min($cx(gate), $g1) - 0.2}] [expr {$gate_y - 0.2}] [expr {max($cx(gate), $g3) + 0.2}] [expr {$gate_y + 0.2}]
rect m2 $g1 [expr {$gate_y - 0.2}] $g3 [expr {$g2 + 0.5}]

# VIN
# The pass device's source bar is the top edge's vin bus. The core's own supply leaves its
# column above the core and climbs to that bus on metal3 between the divider and the gate line.
lassign $pvin s1 s2 s3 s4
set vin_y [expr {$core_top + 4.0}]
set vin_x [expr {max($divider_x + $width(ldo_divider) + 6.0, $fb_x + 4.0)}]
column_to vin $vin_y
rect m2 [expr {$vin_x - 0.3}] [expr {$vin_y - 0.2}] [expr {$cx(vin) + 0.2}] [expr {$vin_y + 0.2}]
via_stack m2 m3 $vin_x $vin_y 0.3
rect m3 [expr {$vin_x - 0.5}] $vin_y [expr {$vin_x + 0.5}] $s4
rect m3 [expr {$vin_x - 0.5}] $s2 $s3 $s4

# The divider's select logic takes vin from that riser at the right end of its top bar.
lassign $dvin n1 n2 n3 n4
rect m2 [expr {$n3 - 1.0}] $n2 [expr {$vin_x + 0.3}] $n4
via_stack m2 m3 $vin_x [expr {($n2 + $n4) / 2.0}] 0.3

# VOUT SENSE
# The divider's upper end leaves on metal5 and lands on the array's bar at the vout pin, so that
# the drop along the pass device's drain strap stays inside the loop.
lassign $dvout o1 o2 o3 o4
lassign $cvout a1 a2 a3 a4
set sense_x [expr {$o3 - 2.0}]
set sense_y [expr {$top - 6.0}]
set pin_x [expr {($a1 + $a3) / 2.0}]
via_stack m2 m5 $sense_x [expr {($o2 + $o4) / 2.0}] 0.8
rect m5 [expr {$sense_x - 0.8}] [expr {($o2 + $o4) / 2.0}] [expr {$sense_x + 0.8}] [expr {$sense_y + 0.8}]
rect m5 [expr {$sense_x - 0.8}] [expr {$sense_y - 0.8}] $a3 [expr {$sense_y + 0.8}]

# PINS
proc pin {net layer x1 y1 x2 y2 index} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $net c $layer
    port make $index
}
pin vin m3 $s1 [expr {$s4 - 2.0}] $s3 $s4 1
pin vss m3 [expr {$cout_x - 20.0}] 0 $cout_x $vss_bus 2
pin vref m2 [expr {$vref_x - 0.2}] 0 [expr {$vref_x + 0.2}] 1.0 3
pin vout m4 $a1 [expr {$a4 - 12.0}] $a3 $a4 4
set index 4
foreach net {sel21 sel22 sel23 sel24} {
    lassign $dsel($net) e1 e2 e3 e4
    rect m2 0 $e2 [expr {$e1 + 0.3}] $e4
    pin $net m2 0 $e2 1.0 $e4 [incr index]
}

# OUTPUT
select top cell
puts "ldo: [box values] um"
file mkdir build/layout
gds write build/layout/ldo.gds
lef write build/layout/ldo.lef -hide
quit -noprompt
