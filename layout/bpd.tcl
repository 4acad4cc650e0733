# Detector layout from the kit's device generators
#
# Every device is one generator cell with its own guard ring, placed in a single row.
# The REF half sits left of the centre and the FB half is its mirror image on the right.
# Gates and resistor heads drop into a channel above the row, sources, drains and rings
# into a channel below it. Each net gets a metal3 track there, reached by a metal2 stub
# from its terminal, and a net in both channels is joined by a metal4 strap over the row.
# Sizes and nets are read from the schematic, so the two cannot drift apart.

snap internal
set root [pwd]

# left half from the outer edge to the centre, each with its mirror image on the right
set left {
    XRRT XRRB XMRS XMT1R XM1R XMCR XM2R XML1R XML2R XMT2R XM3R XM4R XML3R XML4R
    XMT3R XM5R XM6R XMP5R XMP6R XMUR XMPIR XMNIR XMNR2 XMNR3 XMPR2 XMPR3
    XMNL1 XMNL2 XMNL3 XMPL1 XMPL2 XMPL3 XMPQ1 XMPQ2 XMNQ1 XMNQ2
}
set right {
    XRFT XRFB XMFS XMT1F XM1F XMCF XM2F XML1F XML2F XMT2F XM3F XM4F XML3F XML4F
    XMT3F XM5F XM6F XMP5F XMP6F XMUF XMPIF XMNIF XMNF2 XMNF3 XMPF2 XMPF3
    XMNE1 XMNE2 XMNE3 XMPE1 XMPE2 XMPE3 XMPB1 XMPB2 XMNB1 XMNB2
}
set middle {XMNE XMPE}
set ports {REF FB BPD_EN LATE EARLY VDD VDD_FB VSS}

# schematic devices
set netlist [open $root/spice/bpd.spice]
while {[gets $netlist line] >= 0} {
    if {![regexp {^X} $line]} continue
    set line [lindex [split $line {$}] 0]
    set name [lindex $line 0]
    if {[string match *res_* $line]} {
        set nets($name) [lrange $line 1 3]
        set model($name) [lindex $line 4]
    } else {
        set nets($name) [lrange $line 1 4]
        set model($name) [lindex $line 5]
    }
    foreach {key value} [string map {= " "} [lrange $line [expr {[llength $nets($name)] + 2}] end]] {
        set param($name,$key) $value
    }
}
close $netlist

proc paint_box {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {layer x y size} {
    set h [expr {$size / 2}]
    paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# one generator cell for each model and size
proc device_cell {name} {
    global model param
    set type [string range $model($name) 14 end]
    if {[string match res_* $type]} {
        set cell "${type}_[string map {. p} $param($name,l)]"
        set values [list l $param($name,l) viagl 100]
    } else {
        set cell "${type}_[string map {. p} $param($name,w)]_[string map {. p} $param($name,l)]"
        set values [list w $param($name,w) l $param($name,l) viagl 100]
    }
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        box 0 0 0 0
        set defaults [sky130::$model($name)_defaults]
        sky130::$model($name)_draw [dict merge $defaults $values]
    }
    return $cell
}

# terminals as {net channel x y side}, in the cell's units of 5 nm, where side is the
# direction in which the via pads may grow by the full enclosure; the ring is tapped on
# its left side, at the edge of the fixed bounding box
proc terminals {name} {
    global model param nets ring
    if {[string match *res_* $model($name)]} {
        lassign $nets($name) head foot body
        set end [expr {round($param($name,l) * 100) + 200}]
        return [list [list $head top 0 $end 0] [list $foot bottom 0 -$end 0] \
            [list $body bottom $ring($name) 0 0]]
    }
    lassign $nets($name) drain gate source body
    set half [expr {round($param($name,w) * 100)}]
    set gate_y [expr {[string match *pfet* $model($name)] ? $half + 71 : $half + 62}]
    # contacts move out by half of any length above 0.15 um
    set contact [expr {44 + round(($param($name,l) - 0.15) * 100)}]
    return [list [list $drain bottom $contact 0 1] [list $gate top 0 $gate_y 0] \
        [list $source bottom -$contact 0 -1] [list $body bottom $ring($name) 0 0]]
}

proc is_pfet {name} {
    global model
    return [string match *pfet* $model($name)]
}

# device cells and their extent, wells included
set mos_top 0
foreach name [concat $left $right $middle] {
    set cell($name) [device_cell $name]
    load $cell($name) -silent
    lassign [property FIXED_BBOX] left_edge bottom_edge right_edge top_edge
    set ring($name) $left_edge
    set bottom($name) $bottom_edge
    set reach($name) [expr {$right_edge + 53}]
    if {![string match *res_* $model($name)]} {
        set mos_top [expr {max($mos_top, $top_edge + 53)}]
    }
}

# placement, x of each device centre, with the enable inverter at the centre
set type_gap 300
set centre [expr {max($reach(XMNE), $reach(XMPE)) + $type_gap / 2}]
set place [list XMNE -$centre 0 XMPE $centre 0]
foreach side {-1 1} names [list $left $right] previous {XMNE XMPE} {
    set x $centre
    foreach name [lreverse $names] {
        set gap [expr {[is_pfet $name] != [is_pfet $previous] ? $type_gap : 0}]
        set x [expr {$x + $reach($previous) + $gap + $reach($name)}]
        lappend place $name [expr {$side * $x}] [expr {$side > 0}]
        set previous $name
    }
}

load bpd -silent
foreach {name x flip} $place {
    box [expr {$x + $ring($name)}] $bottom($name) [expr {$x + $ring($name)}] $bottom($name)
    if {$flip} {
        getcell $cell($name) h
    } else {
        getcell $cell($name)
    }
    if {![string match *res_* $model($name)]} {
        set half [expr {round($param($name,w) * 100)}]
        set pad [expr {[is_pfet $name] ? $half + 41 : $half + 32}]
        paint_box metal1 [expr {$x - 29}] -$pad [expr {$x + 29}] [expr {-$pad - 58}]
    }
    foreach terminal [terminals $name] {
        lassign $terminal net channel dx dy side
        if {$flip} {
            set dx [expr {-$dx}]
            set side [expr {-$side}]
        }
        lappend pins($channel,$net) [list [expr {$x + $dx}] $dy $side]
    }
}

# straps for nets in both channels, beside the top terminal nearest the centre on
# each side, so that a net spanning both halves is strapped symmetrically
foreach key [array names pins top,*] {
    set net [lindex [split $key ,] 1]
    if {![info exists pins(bottom,$net)]} continue
    set strap($net) {}
    foreach side {-1 1} {
        set best ""
        foreach pin $pins($key) {
            set x [lindex $pin 0]
            if {$x * $side > 0 && ($best eq "" || abs($x) < abs($best))} {
                set best $x
            }
        }
        if {$best ne ""} {
            lappend strap($net) [expr {$best - 100 * $side}]
        }
    }
}

# tracks, packed so that nets whose spans do not overlap share one, and a net on the
# left and its mirror image on the right always share one
foreach a $left b $right {
    foreach net_a $nets($a) net_b $nets($b) {
        if {$net_a ne $net_b} {
            set mirror($net_a) $net_b
            set mirror($net_b) $net_a
        }
    }
}
set track_pitch 140
set track_width 80
set track_gap 300
set channel_start [expr {$mos_top + 400}]
foreach key [array names pins] {
    set xs {}
    foreach pin $pins($key) {lappend xs [lindex $pin 0]}
    set net [lindex [split $key ,] 1]
    if {[info exists strap($net)]} {lappend xs {*}$strap($net)}
    set span($key) [list [expr {[tcl::mathfunc::min {*}$xs] - $track_gap}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $track_gap}]]
}

proc overlaps {intervals taken} {
    foreach {low high} $intervals {
        foreach {other_low other_high} $taken {
            if {$low < $other_high && $other_low < $high} {return 1}
        }
    }
    return 0
}

foreach channel {top bottom} {
    set crossing {}
    set sided {}
    foreach key [array names pins $channel,*] {
        lassign $span($key) low high
        if {$low < 0 && $high > 0} {
            lappend crossing [list $low $key]
        } else {
            lappend sided [list $low $key]
        }
    }
    set taken {}
    foreach item [concat [lsort -real -index 0 $crossing] [lsort -real -index 0 $sided]] {
        set key [lindex $item 1]
        set net [lindex [split $key ,] 1]
        if {[info exists track($channel,$net)]} continue
        set intervals $span($key)
        set twin ""
        if {[info exists mirror($net)] && [info exists pins($channel,$mirror($net))]
                && [lindex $span($key) 1] < 0 && [lindex $span($channel,$mirror($net)) 0] > 0} {
            set twin $mirror($net)
            lappend intervals {*}$span($channel,$twin)
        }
        set index 0
        while {[overlaps $intervals [lindex [concat $taken {{}}] $index]]} {
            incr index
        }
        while {[llength $taken] <= $index} {lappend taken {}}
        lset taken $index [concat [lindex $taken $index] $intervals]
        set y [expr {$channel_start + $index * $track_pitch}]
        if {$channel eq "bottom"} {set y [expr {-$y}]}
        set track($channel,$net) $y
        if {$twin ne ""} {set track($channel,$twin) $y}
    }
    foreach key [array names pins $channel,*] {
        if {![info exists track($key)]} {error "no track for $key"}
    }
}

# via1 with pads that meet the enclosure rules, narrower on the side facing the
# neighbouring source or drain
proc terminal_via {x y side} {
    set left [expr {$side > 0 ? 26 : 32}]
    set right [expr {$side < 0 ? 26 : 32}]
    via m2contact $x $y 52
    paint_box metal1 [expr {$x - $left}] [expr {$y - 32}] [expr {$x + $right}] [expr {$y + 32}]
    paint_box metal2 [expr {$x - $left}] [expr {$y - 32}] [expr {$x + $right}] [expr {$y + 32}]
}

# stubs and tracks
foreach key [array names pins] {
    lassign [split $key ,] channel net
    set y $track($channel,$net)
    set xs {}
    foreach pin $pins($key) {
        lassign $pin x dy side
        lappend xs $x
        terminal_via $x $dy $side
        paint_box metal2 [expr {$x - 20}] $dy [expr {$x + 20}] $y
        via m3contact $x $y 64
        paint_box metal2 [expr {$x - 32}] [expr {$y - 50}] [expr {$x + 32}] [expr {$y + 50}]
    }
    if {[info exists strap($net)]} {
        foreach x $strap($net) {
            lappend xs $x
            via via3 $x $y 64
        }
    }
    set xs [lsort -integer $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 100} {
            paint_box metal2 [expr {$a - 32}] [expr {$y - 50}] [expr {$b + 32}] [expr {$y + 50}]
        }
    }
    set low [lindex $xs 0]
    set high [lindex $xs end]
    paint_box metal3 [expr {$low - 80}] [expr {$y - $track_width / 2}] [expr {$high + 80}] [expr {$y + $track_width / 2}]
}
foreach net [array names strap] {
    foreach x $strap($net) {
        paint_box metal4 [expr {$x - 40}] [expr {$track(bottom,$net) - 40}] \
            [expr {$x + 40}] [expr {$track(top,$net) + 40}]
    }
}

# ports on their metal3 track, at its outer end
set order 0
foreach net $ports {
    set channel [expr {[info exists track(top,$net)] ? "top" : "bottom"}]
    set xs {}
    foreach pin $pins($channel,$net) {lappend xs [lindex $pin 0]}
    set x [expr {[tcl::mathfunc::min {*}$xs] < 0 ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
    set y $track($channel,$net)
    box [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
    label $net c metal3
    port make [incr order]
}

file mkdir $root/build/layout
gds write $root/build/layout/bpd.gds
quit -noprompt
