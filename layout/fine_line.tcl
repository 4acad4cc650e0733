# Fine delay line, drawn from the kit's device generators

set out build/layout
file mkdir $out/cells
snap internal

# Drawing helpers, all in um

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.38
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.38
    square metal4 $x $y 0.38
    square via3 $x $y 0.32
}

# Metal1 up to metal4 in one place; the metal3 landing is widened to its
# minimum area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    square metal3 $x $y 0.5
}

proc port_label {name layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

# Device cells
# Each size is drawn once in its own cell, which is saved and read back so
# that the wiring below can find the gate and the metal1 pads of S, D and G.

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc device_cell {type w l gate_side} {
    global out geometry
    set name [string map {. p} "fl_${type}_w${w}_l${l}_$gate_side"]
    if {[info exists geometry($name)]} {
        return $name
    }
    set here [pwd]
    cd $out/cells
    file delete -force $name.mag
    load $name
    set params [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set params w $w
    dict set params l $l
    dict set params guard 0
    dict set params topc [expr {$gate_side eq "top"}]
    dict set params botc [expr {$gate_side eq "bottom"}]
    sky130::sky130_fd_pr__${type}_01v8_draw $params
    save $name
    cd $here
    load fine_line

    set channel {}; set metal {}
    set layer ""
    set file [open $out/cells/$name.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            set r [lmap v [list $a $b $c $d] {expr {$v * 0.005}}]
            if {$layer in {nmos pmos}} { lappend channel $r }
            if {$layer eq "metal1"} { lappend metal $r }
        }
    }
    close $file
    set gate [bounds $channel]
    lassign $gate gx1 gy1 gx2 gy2
    set source {}; set drain {}; set pad {}
    foreach r $metal {
        lassign $r a b c d
        if {$b < $gy1 - 0.01 || $d > $gy2 + 0.01} {
            lappend pad $r
        } elseif {$c <= $gx1} {
            lappend source $r
        } else {
            lappend drain $r
        }
    }
    set geometry($name) [dict create gate $gate S [bounds $source] D [bounds $drain] G [bounds $pad]]
    return $name
}

# Place a cell with its gate region's lower left corner at x, y and return
# its gate and pads in place
proc put {name x y} {
    global geometry
    set g $geometry($name)
    lassign [dict get $g gate] gx1 gy1
    set dx [grid [expr {$x - $gx1}]]
    set dy [grid [expr {$y - $gy1}]]
    box ${dx}um ${dy}um ${dx}um ${dy}um
    getcell $name child 0 0
    set moved [dict create]
    foreach key {gate S D G} {
        lassign [dict get $g $key] a b c d
        dict set moved $key [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    return $moved
}

# Gate region size and the gate pad's distance from the gate region
proc measure {name} {
    global geometry
    lassign [dict get $geometry($name) gate] gx1 gy1 gx2 gy2
    lassign [dict get $geometry($name) G] px1 py1 px2 py2
    return [list [expr {$gx2 - $gx1}] [expr {$gy2 - $gy1}] [expr {$py1 - $gy2}] [expr {$gy1 - $py2}]]
}

# Row devices: a short device takes its gate via 0.6 um left of its source
# so that the via clears the source's own drop
proc left_margin {length} {
    return [expr {$length < 1.0 ? 0.145 + 0.6 + 0.19 : 0.29}]
}

proc footprint {length} {
    return [expr {[left_margin $length] + $length + 0.29 + 0.05 + 0.6}]
}

# Place a row device with its gate pad edge at y, starting at x
proc place {name x y edge} {
    lassign [measure $name] length width above below
    set gy [expr {$edge eq "top" ? $y - 0.23 - $above - $width : $y + 0.23 + $below}]
    set pins [put $name [expr {$x + [left_margin $length]}] $gy]
    return [list $pins [expr {$x + [footprint $length]}]]
}

load fine_line
box 0 0 0 0

# Routing channel
# Every net runs on its own metal3 track. NMOS pins rise to their track on
# metal2 and PMOS pins drop to theirs on metal4, so the two never cross.

set tracks {VFN VBN VFP FT1 FT2 B M OUT IN F0 F1 FB0 FB1 FB2 FB3 FB4 F2 F3 F4 A}
set pitch 0.8
foreach net $tracks {
    set track_y($net) [expr {[lsearch $tracks $net] * $pitch}]
    set track_x($net) {}
}
set channel_bottom [expr {-$pitch / 2.0}]
set channel_top [expr {([llength $tracks] - 0.5) * $pitch}]

proc reach {net x} {
    global track_x
    lappend track_x($net) $x
}

# NMOS row, gate pads toward the channel

set nmos_edge [expr {$channel_bottom - 0.9}]
set nmos {
    XFREF1 2 4 VFP VBN VSS   XFREF2 2 4 VFP VBN VSS   XFREF3 2 4 VFP VBN VSS
    XFREF4 2 4 VFP VBN VSS   XFREF5 2 4 VFP VBN VSS   XFND 0.42 4 VFN VFN VSS
    XLIM1 3.3 0.15 FT1 VFN VSS   XSN1 0.84 0.15 A IN FT1   XMN 0.42 0.15 M A VSS
    XLIM2 3.3 0.15 FT2 VFN VSS   XSN2 0.84 0.15 B M FT2   XON 0.84 0.15 OUT B VSS
    XINVN4 6.72 0.15 FB4 F4 VSS   XINVN3 3.36 0.15 FB3 F3 VSS   XINVN2 1.68 0.15 FB2 F2 VSS
    XINVN1 0.84 0.15 FB1 F1 VSS   XINVN0 0.42 0.15 FB0 F0 VSS
}
set x 0
set nmos_bottom $nmos_edge
set rail_pins {}
foreach {instance w l drain gate source} $nmos {
    set start($instance) $x
    lassign [place [device_cell nfet $w $l top] $x $nmos_edge top] pins x
    foreach {pin net} [list D $drain S $source] {
        lassign [dict get $pins $pin] x1 y1 x2 y2
        set nmos_bottom [expr {min($nmos_bottom, $y1)}]
        if {$net eq "VSS"} {
            lappend rail_pins [list $x1 $y1 $x2]
        } else {
            set px [expr {($x1 + $x2) / 2.0}]
            # a source that also leaves for the channel takes its via lower
            # down, clear of the drain's
            set py [expr {$pin eq "S" ? $y2 - 0.56 : $y2 - 0.16}]
            via1 $px $py
            rect metal2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] $track_y($net)
            via2 $px $track_y($net)
            reach $net $px
        }
    }
    lassign [dict get $pins G] x1 y1 x2 y2
    lassign [dict get $pins S] sx1
    set gx [expr {($x2 - $x1) > 1.0 ? ($x1 + $x2) / 2.0 : $sx1 + 0.115 - 0.6}]
    rect metal1 [expr {$gx - 0.16}] $y1 $x2 $y2
    via1 $gx [expr {($y1 + $y2) / 2.0}]
    rect metal2 [expr {$gx - 0.16}] [expr {($y1 + $y2) / 2.0}] [expr {$gx + 0.16}] $track_y($gate)
    via2 $gx $track_y($gate)
    reach $gate $gx
}
set nmos_right $x

# VSS tap rail under the NMOS row
set vss_rail [expr {$nmos_bottom - 1.2}]
foreach pin $rail_pins {
    lassign $pin x1 y1 x2
    rect metal1 $x1 [expr {$vss_rail + 0.4}] $x2 $y1
}

# PMOS row, gate pads toward the channel

set pmos_edge [expr {$channel_top + 0.9}]
set pmos {
    XFPD 0.42 4 VFP VFP   XFPM1 0.42 4 VFN VFP   XFPM2 0.42 4 VFN VFP
    XSP1 0.84 0.15 A IN   XMP 0.84 0.15 M A   XSP2 0.84 0.15 B M   XOP 1.68 0.15 OUT B
    XINVP4 6.72 0.15 FB4 F4   XINVP3 3.36 0.15 FB3 F3   XINVP2 1.68 0.15 FB2 F2
    XINVP1 0.84 0.15 FB1 F1   XINVP0 0.42 0.15 FB0 F0
}
# The stage and the bit inverter groups start over their NMOS halves, which
# keeps the code lines and the switching nodes out of the bias region
array set partner {XSP1 XSN1 XINVP4 XINVN4}
set x 0
set pmos_top $pmos_edge
set rail_pins {}
foreach {instance w l drain gate} $pmos {
    if {[info exists partner($instance)]} {
        set x [expr {max($x, $start($partner($instance)))}]
    }
    lassign [place [device_cell pfet $w $l bottom] $x $pmos_edge bottom] pins x
    lassign [dict get $pins S] x1 y1 x2 y2
    lappend rail_pins [list $x1 $y2 $x2]
    set pmos_top [expr {max($pmos_top, $y2)}]

    lassign [dict get $pins D] x1 y1 x2 y2
    set px [expr {($x1 + $x2) / 2.0}]
    set py [expr {$y1 + 0.16}]
    stack $px $py
    rect metal4 [expr {$px - 0.19}] $track_y($drain) [expr {$px + 0.19}] $py
    via3 $px $track_y($drain)
    reach $drain $px

    lassign [dict get $pins G] x1 y1 x2 y2
    lassign [dict get $pins S] sx1
    set gx [expr {($x2 - $x1) > 1.0 ? ($x1 + $x2) / 2.0 : $sx1 + 0.115 - 0.6}]
    set gy [expr {($y1 + $y2) / 2.0}]
    rect metal1 [expr {$gx - 0.16}] $y1 $x2 $y2
    stack $gx $gy
    rect metal4 [expr {$gx - 0.19}] $track_y($gate) [expr {$gx + 0.19}] $gy
    via3 $gx $track_y($gate)
    reach $gate $gx
}
set pmos_right $x

# VDD tap rail over the PMOS row
set vdd_rail [expr {$pmos_top + 0.8}]
foreach pin $rail_pins {
    lassign $pin x1 y2 x2
    rect metal1 $x1 $y2 $x2 [expr {$vdd_rail + 0.2}]
}
set periphery_right [expr {max($nmos_right, $pmos_right)}]
rect nwell -1.0 [expr {$pmos_edge - 0.6}] [expr {$pmos_right + 0.4}] [expr {$vdd_rail + 1.0}]

# Varactor array
# Each loaded stage has 31 units in one row, placed symmetrically about the
# centre unit (bit 0), with a dummy at each end. The stage 1 row (node A)
# sits over the bit lines and the stage 2 row (node B) under them, shifted
# by half a pitch so that the two rows' metal2 drops never meet. Every unit
# has the same drop across all five bit lines.

set unit_pitch 1.04
set slots 33
proc slot_bit {slot} {
    set k [expr {abs($slot - 16)}]
    if {$k == 0} { return 0 }
    if {$k % 2} { return 4 }
    if {$k % 4} { return 3 }
    if {$k % 8} { return 2 }
    return 1
}

set array_left [expr {$periphery_right + 3.0}]
set array_right [expr {$array_left + ($slots - 0.5) * $unit_pitch}]
set bits_low [expr {$track_y(FB0) - 0.2}]
set bits_high [expr {$track_y(FB4) + 0.2}]

foreach {node edge shift connector} [list A bottom 0 1.2 B top [expr {$unit_pitch / 2.0}] 2.0] {
    set unit [device_cell nfet 0.5 0.15 $edge]
    set dummy [device_cell nfet 0.5 0.15 [expr {$edge eq "top" ? "bottom" : "top"}]]
    lassign [measure $unit] length width above below
    if {$edge eq "bottom"} {
        set pad_y [expr {$bits_high + 0.3}]
        set gate_y [expr {$pad_y + 0.23 + $below}]
        set strap_y [expr {$gate_y + $width + 0.18}]
        set rail_y [expr {$strap_y + 0.18 + 0.45 - 0.12}]
        set drop_end $bits_low
    } else {
        set pad_y [expr {$bits_low - 0.3 - 0.23}]
        set gate_y [expr {$pad_y - $above - $width}]
        set strap_y [expr {$gate_y - 0.18}]
        set rail_y [expr {$strap_y - 0.18 - 0.45 - 0.48}]
        set drop_end $bits_high
    }
    set line_x1 [expr {$array_left - $connector}]
    set line_x2 $line_x1
    for {set slot 0} {$slot < $slots} {incr slot} {
        set xc [expr {$array_left + $shift + $slot * $unit_pitch}]
        if {$slot == 0 || $slot == $slots - 1} {
            set pins [put $dummy [expr {$xc - $length / 2.0}] $gate_y]
            lassign [dict get $pins S] x1
            lassign [dict get $pins D] - - x2
            if {$edge eq "bottom"} {
                rect metal1 $x1 [expr {$gate_y + $width - 0.1}] $x2 [expr {$rail_y + 0.17}]
            } else {
                rect metal1 $x1 [expr {$rail_y + 0.43}] $x2 [expr {$gate_y + 0.1}]
            }
            continue
        }
        set pins [put $unit [expr {$xc - $length / 2.0}] $gate_y]
        set bit [slot_bit $slot]
        lassign [dict get $pins S] x1
        lassign [dict get $pins D] - - x2
        rect metal1 $x1 [expr {$strap_y - 0.18}] $x2 [expr {$strap_y + 0.18}]
        via1 $xc $strap_y
        rect metal2 [expr {$xc - 0.16}] [expr {min($strap_y, $drop_end)}] [expr {$xc + 0.16}] [expr {max($strap_y, $drop_end)}]
        via2 $xc $track_y(FB$bit)
        reach FB$bit $xc
        lassign [dict get $pins G] - line_y1 x2 line_y2
        set line_x2 [expr {max($line_x2, $x2)}]
    }

    # Gate line along the row, then down or up to the node's track
    rect metal1 [expr {$line_x1 - 0.16}] $line_y1 $line_x2 $line_y2
    set node_y [expr {($line_y1 + $line_y2) / 2.0}]
    via1 $line_x1 $node_y
    rect metal2 [expr {$line_x1 - 0.16}] [expr {min($node_y, $track_y($node))}] [expr {$line_x1 + 0.16}] [expr {max($node_y, $track_y($node))}]
    via2 $line_x1 $track_y($node)
    reach $node $line_x1
    set array_rail($node) $rail_y
}

# Taps and supplies
# A tap rail is 0.6 um of tap diffusion under a metal1 strip; Magic fills
# the long contacts with cuts.

proc tap_rail {kind x1 x2 y} {
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] $x1 $y $x2 [expr {$y + 0.6}]
    rect [expr {$kind eq "n" ? "nsc" : "psc"}] [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
    rect locali [expr {$x1 + 0.1}] [expr {$y + 0.135}] [expr {$x2 - 0.1}] [expr {$y + 0.465}]
    rect viali [expr {$x1 + 0.3}] [expr {$y + 0.215}] [expr {$x2 - 0.3}] [expr {$y + 0.385}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y + 0.12}] [expr {$x2 - 0.1}] [expr {$y + 0.48}]
}

set strap_x [expr {$array_right + 1.2}]
tap_rail p -0.6 [expr {$strap_x + 0.6}] $vss_rail
tap_rail n -0.6 $pmos_right $vdd_rail
foreach node {A B} {
    tap_rail p [expr {$array_left - 0.6}] [expr {$strap_x + 0.6}] $array_rail($node)
}
rect metal1 $strap_x [expr {$vss_rail + 0.12}] [expr {$strap_x + 0.4}] [expr {$array_rail(A) + 0.48}]

# Tracks and labels

foreach net $tracks {
    set xs [lsort -real $track_x($net)]
    set x2 [expr {max([lindex $xs end], [lindex $xs 0] + 0.4)}]
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$track_y($net) - 0.2}] [expr {$x2 + 0.2}] [expr {$track_y($net) + 0.2}]
    set label_x [lindex $xs 0]
    if {$net in {IN OUT F4 F3 F2 F1 F0 VBN}} {
        port_label $net metal3 $label_x [expr {$track_y($net) - 0.2}] [expr {$label_x + 0.2}] [expr {$track_y($net) + 0.2}]
    } else {
        box [grid $label_x]um [grid [expr {$track_y($net) - 0.2}]]um [grid [expr {$label_x + 0.2}]]um [grid [expr {$track_y($net) + 0.2}]]um
        label $net c metal3
    }
}
port_label VDD metal1 0 [expr {$vdd_rail + 0.12}] 1 [expr {$vdd_rail + 0.48}]
port_label VSS metal1 0 [expr {$vss_rail + 0.12}] 1 [expr {$vss_rail + 0.48}]

gds write $out/fine_line.gds
quit -noprompt
