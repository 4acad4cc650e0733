# Controller in the deskew channel, clocked by CLK_CTRL (the inverted 50 MHz reference)

set period 20.0

create_clock -name CLK_CTRL -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK_CTRL]
set_clock_uncertainty -hold 0.05 [get_clocks CLK_CTRL]

# Drivers and loads
set channel_outputs [get_ports {COARSE[*] FINE[*] BPD_EN}]
set status_outputs [get_ports {LOCKED RANGE_FLAG WATCHDOG_FLAG}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK LATE EARLY RST_N}]
set_load 0.010 [get_ports {COARSE[*] FINE[*]}]
set_load 0.030 [get_ports BPD_EN]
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

# RST_N is asynchronous and the RTL synchronises its release, so it is bound
# to half a period on its own and has no hold check
set_input_delay {*}$outside 0.0 [get_ports RST_N]
set_max_delay -ignore_clock_latency [expr {$period / 2}] -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# BPD_EN rises at once when RST_N falls. OpenSTA takes BPD_EN's output delay
# off a max delay too, so this bound is raised by that delay to leave the
# same half period at the port.
set_max_delay -ignore_clock_latency [expr {$period / 2 + $period - 2.0}] -from [get_ports RST_N] -to [get_ports BPD_EN]
