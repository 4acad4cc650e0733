* Fine delay line alone between its real source and load stages, every code
.include benches/tile_net.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vdd_drv=1.7

* supplies
VDD vdd 0 {vdd}
VDRV vdd_drv 0 {vdd_drv}
VDIG vdig 0 {vdd}
VBIAS bias_supply 0 {vdd}
IBIAS bias_supply ibias 2u

* source: the coarse line at mid-code
VCLK clk_source 0 pulse(0 {vdd} 0.95n 100p 100p 9.9n 20n)
Xclk clk_source 0 0 vdig vdig clk_in sky130_fd_sc_hd__buf_2
Xbias ibias vbn vbp vdd 0 bias
Xdac vbp vdd 0 0 0 0 vsn vsp vdd 0 coarse_dac
Xcoarse clk_in fine_in vsn vsp vdd 0 coarse_line

* fine codes from the table, through kit buffers
.model code_table d_source(input_file="$ROOT/benches/fine.codes")
.model code_levels dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
Atable [d_c4 d_c3 d_c2 d_c1 d_c0 d_f4 d_f3 d_f2 d_f1 d_f0] code_table
Alevels [d_f4 d_f3 d_f2 d_f1 d_f0] [s_f4 s_f3 s_f2 s_f1 s_f0] code_levels
Xb_f4 s_f4 0 0 vdig vdig f4 sky130_fd_sc_hd__buf_1
Xb_f3 s_f3 0 0 vdig vdig f3 sky130_fd_sc_hd__buf_1
Xb_f2 s_f2 0 0 vdig vdig f2 sky130_fd_sc_hd__buf_1
Xb_f1 s_f1 0 0 vdig vdig f1 sky130_fd_sc_hd__buf_1
Xb_f0 s_f0 0 0 vdig vdig f0 sky130_fd_sc_hd__buf_1

* line under test, loaded by the tile driver into the nominal net
Xfine fine_in fine_out f4 f3 f2 f1 f0 vbn vdd 0 fine_line
Xdriver fine_out clk_tile vdd_drv 0 tile_driver
Xnet clk_tile clk_fb 0 tile_net cnet=1p
Cwire_vbn vbn 0 20f

.control
set num_threads=1
save v(fine_in) v(fine_out) v(vdd)
* A 20 ps step moves the largest step by 0.1 ps against a 10 ps step at tt
* and ss_cold, and halves the run.
tran 20p 721n
set wr_singlescale
set wr_vecnames
let clk_in = v(fine_in)
let fine_out = v(fine_out)
wrdata waves.txt clk_in fine_out
let last = length(time) - 1
let end_time = time[last]
let vdd_final = v(vdd)[last]
echo "final end_time $&end_time" > final.txt
echo "final vdd $&vdd_final" >> final.txt
.endc
.end
