# Controller in the deskew channel, clocked by CLK_CTRL (the inverted 50 MHz reference)

set period 20.0

create_clock -name CLK_CTRL -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK_CTRL]
set_clock_uncertainty -hold 0.05 [get_clocks CLK_CTRL]

# Interval prescaler
# Each stage of the ripple prescaler clocks the next from its Q_N, so each
# later stage's clock pin carries a clock divided by two from the clock pin
# of the stage before, and the paths from the stages into the gated logic
# are timed against CLK_CTRL. The clocks are put on the clock pins, not on
# Q_N, because Q_N is also the stage's own data and a clock there would be
# timed as data with the latency of another corner. They are made once the
# tree is built, because the tree builder stops on a generated clock at a
# register's output.
set prescaler_stages 16

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set stage_flops [dict create]
  foreach flop [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dfrbp_*" prescaler*] {
    if {![regexp {ripple\[(\d+)\]} [get_full_name $flop] -> stage] || [dict exists $stage_flops $stage]} {
      error "constraint.sdc: cannot place prescaler flop [get_full_name $flop]"
    }
    dict set stage_flops $stage $flop
  }
  set stages [lsort -integer [dict keys $stage_flops]]
  if {[llength $stages] != $prescaler_stages || [lindex $stages 0] != 0 || [lindex $stages end] != $prescaler_stages - 1} {
    error "constraint.sdc: prescaler stages {$stages}"
  }

  # OpenSTA hangs on a generated clock whose source is a register's clock
  # pin unless the master clock is named as well
  set master CLK_CTRL
  set source [get_pins -of_objects [dict get $stage_flops 0] -filter "lib_pin_name == CLK"]
  for {set stage 1} {$stage < $prescaler_stages} {incr stage} {
    set clock_pin [get_pins -of_objects [dict get $stage_flops $stage] -filter "lib_pin_name == CLK"]
    create_generated_clock -name prescale_$stage -divide_by 2 -master_clock $master -source $source $clock_pin
    set master prescale_$stage
    set source $clock_pin
  }
}

# Drivers and loads
set channel_outputs [get_ports {COARSE[*] FINE[*] BPD_EN}]
set status_outputs [get_ports {LOCKED RANGE_FLAG WATCHDOG_FLAG TRACK_LIMIT}]
set mode_inputs [get_ports {TRACK OVERRIDE TRACK_INTERVAL[*] CODE_IN[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK LATE EARLY RST_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $mode_inputs
set_load 0.010 [get_ports {COARSE[*] FINE[*]}]
set_load 0.030 [get_ports BPD_EN]
set_load 0.020 [get_ports CLK_EN]
set_load 0.020 $status_outputs

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK_CTRL]

# The detector decides on the REF rising edge, half a period after ours, and
# holds LATE and EARLY valid about 2 ns later. We let them move from 1 ns
# before that edge, which covers a CLK_FB edge leading REF before calibration.
set_input_delay {*}$outside -max [expr {$period / 2 + 2.0}] [get_ports {LATE EARLY}]
set_input_delay {*}$outside -min [expr {$period / 2 - 1.0}] [get_ports {LATE EARLY}]

# The DAC line needs most of the half period before the next compared edge,
# so the codes and BPD_EN must settle within 2 ns of our edge
set_output_delay {*}$outside -max [expr {$period - 2.0}] $channel_outputs
set_output_delay {*}$outside -min 0.0 $channel_outputs

# The flags change once per calibration, so half a period serves
set_output_delay {*}$outside -max [expr {$period / 2}] $status_outputs
set_output_delay {*}$outside -min 0.0 $status_outputs

# CLK_EN changes after our rising edge and must settle before the clock
# input's enable latch closes at the next one. Half a period leaves the
# latch the other half.
set_output_delay {*}$outside -max [expr {$period / 2}] [get_ports CLK_EN]
set_output_delay {*}$outside -min 0.0 [get_ports CLK_EN]

# The mode pins and CODE_IN come from the host, asynchronous to CLK_CTRL.
# Each passes two flops (CODE_IN two registers that must agree) before it
# acts, so it is bound to half a period on its own with no hold check.
set_input_delay {*}$outside 0.0 $mode_inputs
set_max_delay -ignore_clock_latency [expr {$period / 2}] -from $mode_inputs
set_false_path -hold -from $mode_inputs

# A raised TRACK or OVERRIDE passes straight to CLK_EN to restart a stopped
# CLK_CTRL through the enable latch, which takes it whenever CLK_CTRL is
# low. The bound is raised by CLK_EN's output delay as for BPD_EN below.
set_max_delay -ignore_clock_latency [expr {$period / 2 + $period / 2}] -from [get_ports {TRACK OVERRIDE}] -to [get_ports CLK_EN]

# RST_N is asynchronous and the RTL synchronises its release, so it is bound
# to half a period on its own and has no hold check
set_input_delay {*}$outside 0.0 [get_ports RST_N]
set_max_delay -ignore_clock_latency [expr {$period / 2}] -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# BPD_EN rises at once when RST_N falls. OpenSTA takes BPD_EN's output delay
# off a max delay too, so this bound is raised by that delay to leave the
# same half period at the port.
set_max_delay -ignore_clock_latency [expr {$period / 2 + $period - 2.0}] -from [get_ports RST_N] -to [get_ports BPD_EN]
set_max_delay -ignore_clock_latency [expr {$period / 2 + $period / 2}] -from [get_ports RST_N] -to [get_ports CLK_EN]
