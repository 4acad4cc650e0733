* Tile path against replica path at mid-code on the nominal net
.include spice/deskew.spice
.include benches/tile_net.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vdd_drv=1.7

* supplies, nominal: the tile driver and the detector's tile side on VDD
VDD vdd 0 {vdd}
VDRV vdd_drv 0 {vdd}
VFB vdd_fb 0 {vdd}
VDIG vdig 0 {vdd}
VBIAS bias_supply 0 {vdd}
IBIAS bias_supply ibias 2u

* reference clock through a kit buffer
VCLK clk_source 0 pulse(0 {vdd} 0.95n 100p 100p 9.9n 20n)
Xclk clk_source 0 0 vdig vdig clk_in sky130_fd_sc_hd__buf_2

* codes held at 16/16 through kit buffers, detector enabled
Xb_c4 vdig 0 0 vdig vdig c4 sky130_fd_sc_hd__buf_1
Xb_c3 0 0 0 vdig vdig c3 sky130_fd_sc_hd__buf_1
Xb_c2 0 0 0 vdig vdig c2 sky130_fd_sc_hd__buf_1
Xb_c1 0 0 0 vdig vdig c1 sky130_fd_sc_hd__buf_1
Xb_c0 0 0 0 vdig vdig c0 sky130_fd_sc_hd__buf_1
Xb_f4 vdig 0 0 vdig vdig f4 sky130_fd_sc_hd__buf_1
Xb_f3 0 0 0 vdig vdig f3 sky130_fd_sc_hd__buf_1
Xb_f2 0 0 0 vdig vdig f2 sky130_fd_sc_hd__buf_1
Xb_f1 0 0 0 vdig vdig f1 sky130_fd_sc_hd__buf_1
Xb_f0 0 0 0 vdig vdig f0 sky130_fd_sc_hd__buf_1
Xb_en vdig 0 0 vdig vdig bpd_en sky130_fd_sc_hd__buf_1

* channel and nominal tile net
Xdut vdd 0 vdd_drv vdd_fb ibias clk_in clk_tile clk_fb c4 c3 c2 c1 c0 f4 f3 f2 f1 f0
+ bpd_en bpd_en late early clk_ctrl deskew
Xnet clk_tile clk_fb 0 tile_net cnet=1p

* logic outputs as loads
Xl_late late 0 0 vdig vdig late_load sky130_fd_sc_hd__inv_1
Xl_early early 0 0 vdig vdig early_load sky130_fd_sc_hd__inv_1
Xl_clk clk_ctrl 0 0 vdig vdig clk_ctrl_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(clk_in) v(clk_fb) v(xdut.ref) v(vdd) v(vdd_drv)
tran 20p 50n
* the third reference edge leaves CLK_IN near 41 ns; both paths take a few ns.
* It reads within 0.1 ps of the fifth at tt and ss_cold, where the bias lines
* have settled from the operating point.
let half = v(vdd)[length(time) - 1] / 2
let half_fb = v(vdd_drv)[length(time) - 1] / 2
meas tran t_ref when v(xdut.ref)=$&half rise=1 td=40n
meas tran t_fb when v(clk_fb)=$&half_fb rise=1 td=40n
meas tran t_in when v(clk_in)=$&half rise=1 td=40n
let path_skew = (t_fb - t_ref) * 1e12
let tile_delay = (t_fb - t_in) * 1e12
let replica_delay = (t_ref - t_in) * 1e12
echo "path_skew_ps = $&path_skew"
echo "tile_delay_ps = $&tile_delay"
echo "replica_delay_ps = $&replica_delay"
.endc
.end
