# Delay tables of the deskew model, from ngspice runs of the channel's blocks

source [file join [file dirname [info script]] .. .. benches lib waves.tcl]
source [file join [file dirname [info script]] .. .. benches lib codes.tcl]

namespace eval tables {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable hold_cycles 2
    variable planted_cnet_pf 1.5
    variable planted_drop_v 0.1
    variable driver_loads_pf {0.5 1.0 1.5 2.0}
    variable driver_drops_v {0.0 0.1 0.15 0.2}
}

# Codes of the sweeps, one {coarse fine measured} per reference cycle
# Each coarse code is held for two cycles and measured on the second,
# because the VSN line needs more than one cycle to settle. The fine codes
# switch only varactors and are measured on their first cycle.
proc tables::coarse_cycles {} {
    variable hold_cycles
    set cycles [lrepeat $codes::settle_cycles {31 16 0}]
    for {set coarse 31} {$coarse >= 0} {incr coarse -1} {
        for {set hold 1} {$hold < $hold_cycles} {incr hold} {
            lappend cycles [list $coarse 16 0]
        }
        lappend cycles [list $coarse 16 1]
    }
    return $cycles
}

proc tables::fine_cycles {{coarse 16}} {
    set cycles [lrepeat $codes::settle_cycles [list $coarse 0 0]]
    for {set fine 0} {$fine <= 31} {incr fine} {
        lappend cycles [list $coarse $fine 1]
    }
    return $cycles
}

# Codes held at one pair, for the runs at 0 and 85 C
proc tables::held_cycles {coarse fine count} {
    set cycles {}
    for {set index 0} {$index < $codes::settle_cycles} {incr index} {
        lappend cycles [list $coarse $fine 0]
    }
    for {set index 0} {$index < $count} {incr index} {
        lappend cycles [list $coarse $fine 1]
    }
    return $cycles
}

# Header with another temperature, for the runs at 0 and 85 C
proc tables::header_at {header temperature} {
    set lines {}
    set replaced 0
    foreach line [split $header "\n"] {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            lappend lines ".temp $temperature"
            incr replaced
        } else {
            lappend lines $line
        }
    }
    if {$replaced != 1} {
        error "tables: the header holds $replaced .temp lines, expected one"
    }
    return [join $lines "\n"]
}

# Shared parts of the decks
proc tables::deck_includes {title header netlist} {
    variable root
    set pdk $::env(PDK_ROOT)
    return [string map [list @TITLE@ $title @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @PDK@ $pdk] {* @TITLE@
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/deskew.spice
.include @ROOT@/benches/tile_net.spice
.include @PDK@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
}]
}

proc tables::deck_head {title header netlist} {
    return [tables::deck_includes $title $header $netlist][string cat {
* supplies, the tile driver 100 mV low
VDD vdd 0 {vdd}
VDRV vdd_drv 0 {vdd_drv}
VFB vdd_fb 0 {vdd_drv}
VDIG vdig 0 {vdd}
VBIAS bias_supply 0 {vdd}
IBIAS bias_supply ibias 2u
}]
}

proc tables::code_sources {codes_file} {
    set text [string map [list @CODES@ $codes_file] {
* reference clock through a kit buffer
VCLK clk_source 0 pulse(0 {vdd} 0.95n 100p 100p 9.9n 20n)
Xclk clk_source 0 0 vdig vdig clk_in sky130_fd_sc_hd__buf_2

* codes through kit buffers, the detector enabled as in the search
.model code_table d_source(input_file="@CODES@")
.model code_levels dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
Atable [d_c4 d_c3 d_c2 d_c1 d_c0 d_f4 d_f3 d_f2 d_f1 d_f0] code_table
Alevels [d_c4 d_c3 d_c2 d_c1 d_c0 d_f4 d_f3 d_f2 d_f1 d_f0] [s_c4 s_c3 s_c2 s_c1 s_c0 s_f4 s_f3 s_f2 s_f1 s_f0] code_levels
Xb_en vdig 0 0 vdig vdig bpd_en sky130_fd_sc_hd__buf_1
}]
    foreach name {c4 c3 c2 c1 c0 f4 f3 f2 f1 f0} {
        append text "Xb_$name s_$name 0 0 vdig vdig $name sky130_fd_sc_hd__buf_1\n"
    }
    return $text
}

proc tables::deck_tail {stop_time nets} {
    set saves [lmap {name net} $nets {string cat "v($net)"}]
    set lets [join [lmap {name net} $nets {string cat "let $name = v($net)"}] "\n"]
    set names [join [dict keys $nets] " "]
    return [string map [list @STOP@ $stop_time @SAVES@ [join $saves " "] @LETS@ $lets @NAMES@ $names] {
.control
set num_threads=1
save @SAVES@ v(vdd) v(vdd_drv)
tran 20p @STOP@
set wr_singlescale
set wr_vecnames
@LETS@
wrdata waves.txt @NAMES@
let last = length(time) - 1
let end_time = time[last]
let final_vdd = v(vdd)[last]
let final_vdd_drv = v(vdd_drv)[last]
echo "final end_time $&end_time" > final.txt
echo "final vdd $&final_vdd" >> final.txt
echo "final vdd_drv $&final_vdd_drv" >> final.txt
.endc
.end
}]
}

# Whole channel on the planted tile net, for the anchor and the held runs
proc tables::channel_deck {header netlist codes_file stop_time} {
    variable planted_cnet_pf
    set deck [tables::deck_head "Deskew model tables: whole channel, planted tile net" $header $netlist]
    append deck [tables::code_sources $codes_file]
    append deck [string map [list @CNET@ ${planted_cnet_pf}p] {
* channel and planted tile net
Xdut vdd 0 vdd_drv vdd_fb ibias clk_in clk_tile clk_fb c4 c3 c2 c1 c0 f4 f3 f2 f1 f0
+ bpd_en bpd_en late early clk_ctrl deskew
Xnet clk_tile clk_fb 0 tile_net cnet=@CNET@

* logic inputs as loads
Xl_late late 0 0 vdig vdig late_load sky130_fd_sc_hd__inv_1
Xl_early early 0 0 vdig vdig early_load sky130_fd_sc_hd__inv_1
Xl_clk clk_ctrl 0 0 vdig vdig clk_ctrl_load sky130_fd_sc_hd__inv_1
}]
    append deck [tables::deck_tail $stop_time {clk_in clk_in path_in xdut.path_in_tile
        coarse_out xdut.coarse_out_tile fine_out xdut.fine_out_tile tile clk_tile fb clk_fb
        ref xdut.ref ctrl clk_ctrl}]
    return $deck
}

# Tile path alone, as the channel wires it, for the code sweeps
# The replica's coarse line stays as the clock input's second load. The
# replica's fine line and driver and the detector are left out, so the run
# costs about a third of the whole channel's. The anchor run at mid-code
# puts the tables back on the whole channel.
proc tables::tile_deck {header netlist codes_file stop_time} {
    variable planted_cnet_pf
    set deck [tables::deck_head "Deskew model tables: tile path, codes stepped, planted tile net" $header $netlist]
    append deck [tables::code_sources $codes_file]
    append deck [string map [list @CNET@ ${planted_cnet_pf}p] {
* tile path and the replica's coarse line
Xinput clk_in bpd_en path_in_tile path_in_replica clk_ctrl vdd 0 clock_input
Xbias ibias vbn vbp vdd 0 bias
Xdac_tile vbp c4 c3 c2 c1 c0 vsn_tile vsp_tile vdd 0 coarse_dac
Xcoarse_tile path_in_tile coarse_out_tile vsn_tile vsp_tile vdd 0 coarse_line
Xfine_tile coarse_out_tile fine_out_tile f4 f3 f2 f1 f0 vbn vdd 0 fine_line
Xdriver fine_out_tile clk_tile vdd_drv 0 tile_driver
Xdac_replica vbp vdd 0 0 0 0 vsn_replica vsp_replica vdd 0 coarse_dac
Xcoarse_replica path_in_replica coarse_out_replica vsn_replica vsp_replica vdd 0 coarse_line
Xnet clk_tile clk_fb 0 tile_net cnet=@CNET@

* the channel's wire loads, and the detector's inputs as lumped loads
Cwire_vbn vbn 0 20f
Cwire_path_in_tile path_in_tile 0 4f
Cwire_path_in_replica path_in_replica 0 4f
Cwire_clk_fb clk_fb 0 12f
Cwire_replica_fine coarse_out_replica 0 3f
Xl_clk clk_ctrl 0 0 vdig vdig clk_ctrl_load sky130_fd_sc_hd__inv_1
}]
    append deck [tables::deck_tail $stop_time {clk_in clk_in path_in path_in_tile
        coarse_out coarse_out_tile fine_out fine_out_tile tile clk_tile fb clk_fb}]
    return $deck
}

# Tile driver into nets of every tabled load, on every tabled driver supply
proc tables::driver_deck {header netlist} {
    variable driver_loads_pf
    variable driver_drops_v
    set deck [tables::deck_head "Deskew model tables: tile driver into each tabled net" $header $netlist]
    append deck {
* one kit-buffered clock into every driver
VCLK clk_source 0 pulse(0 {vdd} 0.95n 100p 100p 9.9n 20n)
Xclk clk_source 0 0 vdig vdig clk_in sky130_fd_sc_hd__buf_2
}
    set nets {}
    set index 0
    foreach load $driver_loads_pf {
        foreach drop $driver_drops_v {
            append deck "VDRV$index drv$index 0 {vdd-$drop}\n"
            append deck "Xsrc$index clk_in 0 0 vdig vdig in$index sky130_fd_sc_hd__inv_1\n"
            append deck "Xdrv$index in$index near$index drv$index 0 tile_driver\n"
            append deck "Xnet$index near$index far$index 0 tile_net cnet=${load}p\n"
            lappend nets in$index in$index near$index near$index far$index far$index
            incr index
        }
    }
    append deck [tables::deck_tail 40n [list clk_in clk_in {*}$nets]]
    return $deck
}

# Driver rows {cnet drop near_ps far_ps}, from the rising input of each
# driver to the near and far ends of its net, after the second clock edge
# The kit inverter in front is about as strong as the fine line's last stage.
proc tables::driver_rows {table finals} {
    variable driver_loads_pf
    variable driver_drops_v
    set vdd [waves::final_value $finals vdd]
    set times [waves::column $table time]
    set clock [lindex [waves::crossings $times [waves::column $table clk_in] [expr {$vdd / 2.0}] rise] 1]
    if {$clock eq {}} {
        error "tables: the driver run has no second clock edge"
    }
    set rows {}
    set index 0
    foreach load $driver_loads_pf {
        foreach drop $driver_drops_v {
            set drive [expr {$vdd - $drop}]
            set start [lindex [waves::after [waves::crossings $times [waves::column $table in$index] [expr {$vdd / 2.0}] rise] $clock] 0]
            if {$start eq {}} {
                error "tables: no driver input edge on row $index"
            }
            foreach end {near far} {
                set stop($end) [lindex [waves::after [waves::crossings $times [waves::column $table $end$index] [expr {$drive / 2.0}] rise] $start] 0]
                if {$stop($end) eq {} || $stop($end) - $start > 5e-9} {
                    error "tables: no $end-end edge within 5 ns on row $index"
                }
            }
            lappend rows [list $load $drop [expr {($stop(near) - $start) * 1e12}] [expr {($stop(far) - $start) * 1e12}]]
            incr index
        }
    }
    return $rows
}

# Next crossing after a time, or an error naming the net and cycle
proc tables::next_edge {edges after limit what cycle} {
    set edge [lindex [waves::after $edges $after] 0]
    if {$edge eq {} || $edge > $after + $limit} {
        error "tables: no $what edge within [expr {$limit * 1e9}] ns of cycle $cycle"
    }
    return $edge
}

# Block delays in ps on every measured cycle: input buffer, coarse line,
# fine line, driver to the near end and to the far end of the tile net, and
# where the run has them, CLK_IN to REF and CLK_IN falling to CLK_CTRL rising
proc tables::cycle_delays {table finals cycles} {
    set half [expr {[waves::final_value $finals vdd] / 2.0}]
    set half_drv [expr {[waves::final_value $finals vdd_drv] / 2.0}]
    set times [waves::column $table time]
    set whole [dict exists $table ref]
    set nets [list clk_in $half rise clk_in_fall $half fall path_in $half rise \
        coarse_out $half rise fine_out $half rise tile $half_drv rise fb $half_drv rise]
    if {$whole} {
        lappend nets ref $half rise ctrl $half rise
    }
    foreach {name level direction} $nets {
        set column [expr {$name eq "clk_in_fall" ? "clk_in" : $name}]
        set edges($name) [waves::crossings $times [waves::column $table $column] $level $direction]
    }

    set period $codes::period
    set result {}
    set index 0
    foreach cycle $cycles {
        lassign $cycle coarse fine measured
        if {$measured} {
            set start [expr {[codes::edge_time $index] - 1e-9}]
            set clock [tables::next_edge $edges(clk_in) $start [expr {$period / 2.0}] CLK_IN $index]
            set path_in [tables::next_edge $edges(path_in) $clock $period "tile path input" $index]
            set coarse_out [tables::next_edge $edges(coarse_out) $path_in $period "coarse line output" $index]
            set fine_out [tables::next_edge $edges(fine_out) $coarse_out $period "fine line output" $index]
            set tile [tables::next_edge $edges(tile) $fine_out $period CLK_TILE $index]
            set feedback [tables::next_edge $edges(fb) $fine_out $period CLK_FB $index]
            set delays [dict create coarse $coarse fine $fine \
                input_ps [expr {($path_in - $clock) * 1e12}] \
                coarse_ps [expr {($coarse_out - $path_in) * 1e12}] \
                fine_ps [expr {($fine_out - $coarse_out) * 1e12}] \
                near_ps [expr {($tile - $fine_out) * 1e12}] \
                far_ps [expr {($feedback - $fine_out) * 1e12}] \
                total_ps [expr {($feedback - $clock) * 1e12}]]
            if {$whole} {
                set reference [tables::next_edge $edges(ref) $clock $period REF $index]
                set falling [tables::next_edge $edges(clk_in_fall) $clock $period "CLK_IN falling" $index]
                set control [tables::next_edge $edges(ctrl) $falling [expr {$period / 2.0}] CLK_CTRL $index]
                dict set delays replica_ps [expr {($reference - $clock) * 1e12}]
                dict set delays ctrl_ps [expr {($control - $falling) * 1e12}]
                dict set delays skew_ps [expr {($feedback - $reference) * 1e12}]
            }
            lappend result $delays
        }
        incr index
    }
    if {[llength $result] == 0} {
        error "tables: no measured cycle"
    }
    return $result
}

# Block delays of one table run, from its folder
proc tables::run_delays {folder cycles} {
    lassign [waves::read_run $folder] table finals
    return [tables::cycle_delays $table $finals $cycles]
}

# Mean of one delay over the measured cycles
proc tables::mean_of {delays name} {
    return [tables::mean [lmap cycle $delays {dict get $cycle $name}]]
}

proc tables::mean {values} {
    if {[llength $values] == 0} {
        error "tables: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# One delay per code from a code sweep, in code order
proc tables::per_code {delays key code_key} {
    set values [lrepeat 32 {}]
    foreach cycle $delays {
        lset values [dict get $cycle $code_key] [dict get $cycle $key]
    }
    set missing [lsearch -all -exact $values {}]
    if {[llength $missing] > 0} {
        error "tables: no $key at codes [join $missing {, }]"
    }
    return $values
}

# Tables of the whole channel from the sweeps, the anchor run and the
# driver rows
# The sweeps of the tile path alone give each code's delay less its delay
# at mid-code. The anchor run of the whole channel at mid-code gives the
# rest, so the tables add up to the whole channel at 16, 16. The driver rows
# are moved so that the planted net's row equals the anchor run's driver.
proc tables::combine {coarse_sweep fine_sweep anchor driver_rows} {
    set coarse [tables::per_code $coarse_sweep coarse_ps coarse]
    set fine [tables::per_code $fine_sweep fine_ps fine]
    set coarse_mid [tables::mean_of $anchor coarse_ps]
    set fine_mid [tables::mean_of $anchor fine_ps]
    set coarse [lmap value $coarse {expr {$value - [lindex $coarse 16] + $coarse_mid}}]
    set fine [lmap value $fine {expr {$value - [lindex $fine 16] + $fine_mid}}]

    set rows [tables::rows_on $driver_rows [tables::mean_of $anchor near_ps] [tables::mean_of $anchor far_ps]]
    return [dict create \
        input_ps [tables::mean_of $anchor input_ps] \
        coarse_ps $coarse \
        fine_ps $fine \
        replica_ps [tables::mean_of $anchor replica_ps] \
        ctrl_ps [tables::mean_of $anchor ctrl_ps] \
        driver $rows]
}

# Driver rows moved so that the planted net's row has these near and far
# delays
proc tables::rows_on {driver_rows near far} {
    variable planted_cnet_pf
    variable planted_drop_v
    set planted {}
    foreach row $driver_rows {
        lassign $row load drop
        if {abs($load - $planted_cnet_pf) < 1e-9 && abs($drop - $planted_drop_v) < 1e-9} {
            set planted $row
        }
    }
    if {$planted eq {}} {
        error "tables: no driver row at the planted net"
    }
    set near_shift [expr {$near - [lindex $planted 2]}]
    set far_shift [expr {$far - [lindex $planted 3]}]
    return [lmap row $driver_rows {
        lassign $row load drop near_ps far_ps
        list $load $drop [expr {$near_ps + $near_shift}] [expr {$far_ps + $far_shift}]
    }]
}

# Tables at another temperature, from the runs there: the whole channel held
# at the locked codes, the fine codes stepped at the locked coarse code on the
# tile path, and the driver rows
# The held run plays the anchor's part at the locked codes, so every delay
# there is the whole channel's. The coarse codes that were not run move by as
# much as the locked one, and the detector keeps the corner's decision point.
proc tables::at_temperature {tables held fine_sweep driver_rows coarse fine} {
    set result $tables
    foreach name {input_ps replica_ps ctrl_ps} {
        dict set result $name [tables::mean_of $held $name]
    }
    set coarse_shift [expr {[tables::mean_of $held coarse_ps] - [lindex [dict get $tables coarse_ps] $coarse]}]
    dict set result coarse_ps [lmap value [dict get $tables coarse_ps] {expr {$value + $coarse_shift}}]
    foreach cycle $fine_sweep {
        if {[dict get $cycle coarse] != $coarse} {
            error "tables: the fine sweep ran at coarse [dict get $cycle coarse], not at the locked $coarse"
        }
    }
    set swept [tables::per_code $fine_sweep fine_ps fine]
    set fine_shift [expr {[tables::mean_of $held fine_ps] - [lindex $swept $fine]}]
    dict set result fine_ps [lmap value $swept {expr {$value + $fine_shift}}]
    dict set result driver [tables::rows_on $driver_rows [tables::mean_of $held near_ps] [tables::mean_of $held far_ps]]
    return $result
}

# Skew of the tables at one code pair on one net and driver supply drop
proc tables::skew_at {tables coarse fine cnet_pf drop_v} {
    foreach row [dict get $tables driver] {
        lassign $row load drop near far
        if {abs($load - $cnet_pf) < 1e-9 && abs($drop - $drop_v) < 1e-9} {
            return [expr {[dict get $tables input_ps] + [lindex [dict get $tables coarse_ps] $coarse]
                + [lindex [dict get $tables fine_ps] $fine] + $far - [dict get $tables replica_ps]}]
        }
    }
    error "tables: no driver row at $cnet_pf pF and $drop_v V"
}

# Table file that the model reads
proc tables::file_text {tables corner vdd temperature offset resolve note} {
    set lines [list "# Deskew model tables, generated by model/bench.tcl" "# $note"]
    lappend lines "corner $corner" "vdd $vdd" "temp $temperature"
    lappend lines [format "input_ps %.3f" [dict get $tables input_ps]]
    foreach key {coarse_ps fine_ps} {
        lappend lines "$key [join [lmap value [dict get $tables $key] {format %.3f $value}] { }]"
    }
    lappend lines [format "replica_ps %.3f" [dict get $tables replica_ps]]
    lappend lines [format "ctrl_ps %.3f" [dict get $tables ctrl_ps]]
    lappend lines [format "offset_ps %.3f" $offset]
    lappend lines [format "resolve_ps %.3f" $resolve]
    lappend lines "# driver rows: tile net pF, driver supply drop V, delay to the near and far end in ps"
    foreach row [dict get $tables driver] {
        lappend lines [format "driver %.3f %.3f %.3f %.3f" {*}$row]
    }
    return [join $lines "\n"]\n
}

# Detector bench, on the same header and netlist
proc tables::bpd_deck {header netlist} {
    variable root
    set source [open [file join $root benches bpd.sp] r]
    set lines [lrange [split [read $source] "\n"] 1 end]
    close $source
    set body [lsearch -all -inline -not -regexp $lines {^\s*\.include\s}]
    return [tables::deck_includes "Deskew model tables: detector decision point" $header $netlist][join $body "\n"]
}

# A figure that a model run printed once as "name = number"
proc tables::printed {output name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $output]
    if {[llength $values] != 2 || ![waves::is_number [lindex $values 1]]} {
        error "tables: the model run does not give $name once as a number"
    }
    return [lindex $values 1]
}

# Drift of the held skew from 0 to 85 C, both skews from the one model run
# that held the locked codes on the tables at 0 C and then at 85 C
proc tables::drift {output} {
    set cold [tables::printed $output model_cold_skew_ps]
    set hot [tables::printed $output model_hot_skew_ps]
    return [dict create cold_ps $cold hot_ps $hot drift_ps [expr {$hot - $cold}]]
}

# Figures that a deck echoed as "name = number"
proc tables::echoed {log names} {
    if {![file readable $log]} {
        error "tables: no log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $values] != 2 || ![waves::is_number [lindex $values 1]]} {
            error "tables: $log does not give $name once as a number"
        }
        dict set result $name [lindex $values 1]
    }
    return $result
}

# Whole-channel calibration, the calibrate bench's deck on this header
# Includes of the bench's own files are read in, and those of the cells,
# the tile net and the kit come from the header and deck_includes.
proc tables::calibrate_deck {header netlist} {
    return [tables::deck_includes "Deskew model: whole channel calibrated on transistors" $header $netlist][join [tables::bench_lines calibrate.sp] "\n"]\n.end\n
}

proc tables::bench_lines {name} {
    variable root
    set source [open [file join $root benches $name] r]
    set lines [lrange [split [read $source] "\n"] 1 end]
    close $source
    set result {}
    foreach line $lines {
        if {[regexp {^\s*\.include\s+benches/(\S+)\s*$} $line -> included] && $included ne "tile_net.spice"} {
            lappend result {*}[tables::bench_lines $included]
        } elseif {![regexp {^\s*\.(include|end)\y} $line]} {
            lappend result [string map [list {$ROOT} $root] $line]
        }
    }
    return $result
}

# CLK_IN to CLK_FB delay of a calibrate run, over the held cycles after
# LOCKED, as the mean of the edge pairs
proc tables::held_delay {table finals cycles} {
    set vdd [waves::final_value $finals vdd]
    set vdd_drv [waves::final_value $finals vdd_drv]
    set times [waves::column $table time]
    set clock_edges [waves::crossings $times [waves::column $table clk_in] [expr {$vdd / 2.0}] rise]
    set feedback_edges [waves::crossings $times [waves::column $table fb] [expr {$vdd_drv / 2.0}] rise]
    set locked_edge [lindex [waves::crossings $times [waves::column $table locked] [expr {$vdd / 2.0}] rise] 0]
    if {$locked_edge eq {}} {
        error "tables: LOCKED never rises"
    }
    set delays {}
    foreach clock [lrange [waves::after $clock_edges $locked_edge] 0 [expr {$cycles - 1}]] {
        set feedback [lindex [waves::after $feedback_edges $clock] 0]
        if {$feedback eq {} || $feedback - $clock > 10e-9} {
            error "tables: no CLK_FB edge within 10 ns of the clock edge at $clock"
        }
        lappend delays [expr {($feedback - $clock) * 1e12}]
    }
    if {[llength $delays] < $cycles} {
        error "tables: [llength $delays] held cycles after LOCKED, $cycles needed"
    }
    return [tables::mean $delays]
}
