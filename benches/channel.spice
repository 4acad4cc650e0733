* Whole channel with its controller and the planted tile net, from a supply
* ramp to reset release at 255 ns. The deck that includes this sets tile_cnet
* and drv_supply.
.include spice/deskew.spice
.include benches/tile_net.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies ramp in 50 ns and reset is released 200 ns later. At ss_cold the
* delay lines switch on every cycle only from about 155 ns after the ramp.
VDD vdd 0 pwl(0 0 50n {vdd})
VDRV vdd_drv 0 pwl(0 0 50n {drv_supply})
VFB vdd_fb 0 pwl(0 0 50n {drv_supply})
VDIG vdig 0 pwl(0 0 50n {vdd})
VBIAS bias_supply 0 pwl(0 0 50n {vdd})
IBIAS bias_supply ibias 2u
VRST rst_n 0 pwl(0 0 255n 0 255.2n {vdd})

* reference clock through a kit buffer
VCLK clk_source 0 pulse(0 {vdd} 0.95n 100p 100p 9.9n 20n)
Xclk clk_source 0 0 vdig vdig clk_in sky130_fd_sc_hd__buf_2

* controller
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)
.model to_probe dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.model controller d_cosim(simulation="$ROOT/build/cosim/deskew_ctrl_cosim.so" delay=10p)
Ain [clk_ctrl rst_n late early track override interval1 interval0]
+ [d_clk d_rst_n d_late d_early d_track d_override d_interval1 d_interval0] to_logic
Acode_in [code_in code_in code_in code_in code_in code_in code_in code_in code_in code_in]
+ [d_ci9 d_ci8 d_ci7 d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0] to_logic
Actrl [d_clk d_rst_n d_late d_early d_track d_override d_interval1 d_interval0
+ d_ci9 d_ci8 d_ci7 d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_f4 d_f3 d_f2 d_f1 d_f0 d_bpd_en d_clk_en d_locked d_range d_watchdog d_track_limit]
+ controller
Aout [d_c4 d_c3 d_c2 d_c1 d_c0 d_f4 d_f3 d_f2 d_f1 d_f0 d_bpd_en d_clk_en]
+ [s_c4 s_c3 s_c2 s_c1 s_c0 s_f4 s_f3 s_f2 s_f1 s_f0 s_bpd_en s_clk_en] from_logic
Aprobe [d_locked d_range d_watchdog d_track_limit] [locked range_flag watchdog_flag track_limit] to_probe

* mode pins, low unless a deck moves them: no tracking, no override, N = 16
VTRACK track 0 pwl(0 0 10u 0)
VOVERRIDE override 0 pwl(0 0 10u 0)
VINTERVAL1 interval1 0 0
VINTERVAL0 interval0 0 0
VCODE_IN code_in 0 0

* kit cells drive the channel's logic inputs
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
Xb_en s_bpd_en 0 0 vdig vdig bpd_en sky130_fd_sc_hd__buf_1
Xb_clk_en s_clk_en 0 0 vdig vdig clk_en sky130_fd_sc_hd__buf_1

* kit cells load the channel's logic outputs
Xl_late late 0 0 vdig vdig late_load sky130_fd_sc_hd__inv_1
Xl_early early 0 0 vdig vdig early_load sky130_fd_sc_hd__inv_1
Xl_clk clk_ctrl 0 0 vdig vdig clk_ctrl_load sky130_fd_sc_hd__inv_1

* channel and planted tile net
Xdut vdd 0 vdd_drv vdd_fb ibias clk_in clk_tile clk_fb c4 c3 c2 c1 c0 f4 f3 f2 f1 f0
+ bpd_en clk_en late early clk_ctrl deskew
Xnet clk_tile clk_fb 0 tile_net cnet={tile_cnet}

