* Range of the tile path, coarse codes and fine extremes stepped once a cycle
.include spice/deskew.spice
.include benches/tile_net.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vdd_drv=1.7

* supplies, nominal: the tile driver on VDD
VDD vdd 0 {vdd}
VDRV vdd_drv 0 {vdd}
VFB vdd_fb 0 {vdd}
VDIG vdig 0 {vdd}
VBIAS bias_supply 0 {vdd}
IBIAS bias_supply ibias 2u

* reference clock through a kit buffer
VCLK clk_source 0 pulse(0 {vdd} 0.95n 100p 100p 9.9n 20n)
Xclk clk_source 0 0 vdig vdig clk_in sky130_fd_sc_hd__buf_2

* codes from the table, through kit buffers
.model code_table d_source(input_file="$ROOT/benches/range.codes")
.model code_levels dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
Atable [d_c4 d_c3 d_c2 d_c1 d_c0 d_f4 d_f3 d_f2 d_f1 d_f0] code_table
Alevels [d_c4 d_c3 d_c2 d_c1 d_c0 d_f4 d_f3 d_f2 d_f1 d_f0] [s_c4 s_c3 s_c2 s_c1 s_c0 s_f4 s_f3 s_f2 s_f1 s_f0] code_levels
Xb_c4 s_c4 0 0 vdig vdig c4 sky130_fd_sc_hd__buf_1
Xb_c3 s_c3 0 0 vdig vdig c3 sky130_fd_sc_hd__buf_1
Xb_c2 s_c2 0 0 vdig vdig c2 sky130_fd_sc_hd__buf_1
Xb_c1 s_c1 0 0 vdig vdig c1 sky130_fd_sc_hd__buf_1
Xb_c0 s_c0 0 0 vdig vdig c0 sky130_fd_sc_hd__buf_1
Xb_f4 s_f4 0 0 vdig vdig f4 sky130_fd_sc_hd__buf_1
Xb_f3 s_f3 0 0 vdig vdig f3 sky130_fd_sc_hd__buf_1
Xb_f2 s_f2 0 0 vdig vdig f2 sky130_fd_sc_hd__buf_1
Xb_f1 s_f1 0 0 vdig vdig f1 sky130_fd_sc_hd__buf_1
Xb_f0 s_f0 0 0 vdig vdig f0 sky130_fd_sc_hd__buf_1
Xb_en vdig 0 0 vdig vdig bpd_en sky130_fd_sc_hd__buf_1

* channel and nominal tile net
Xdut vdd 0 vdd_drv vdd_fb ibias clk_in clk_tile clk_fb c4 c3 c2 c1 c0 f4 f3 f2 f1 f0
+ bpd_en bpd_en late early clk_ctrl deskew
Xnet clk_tile clk_fb 0 tile_net cnet=1p

* logic inputs as loads
Xl_late late 0 0 vdig vdig late_load sky130_fd_sc_hd__inv_1
Xl_early early 0 0 vdig vdig early_load sky130_fd_sc_hd__inv_1
Xl_clk clk_ctrl 0 0 vdig vdig clk_ctrl_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(clk_in) v(clk_fb) v(xdut.ref) v(vdd)
tran 20p 961n
set wr_singlescale
set wr_vecnames
let clk_in = v(clk_in)
let fb = v(clk_fb)
let ref = v(xdut.ref)
wrdata waves.txt clk_in fb ref
let last = length(time) - 1
let end_time = time[last]
let vdd_final = v(vdd)[last]
echo "final end_time $&end_time" > final.txt
echo "final vdd $&vdd_final" >> final.txt
.endc
.end
