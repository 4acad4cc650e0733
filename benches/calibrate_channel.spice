* Calibrate run of the whole channel: supply ramp, reset release, search and
* four held cycles. The deck that includes this sets tile_cnet and drv_supply.
.include benches/channel.spice

.control
set num_threads=1
save v(clk_in) v(xdut.ref) v(clk_fb) v(rst_n) v(locked) v(range_flag) v(watchdog_flag) v(bpd_en)
+ v(c4) v(c3) v(c2) v(c1) v(c0) v(f4) v(f3) v(f2) v(f1) v(f0) v(vdd) v(vdd_drv)
+ i(vdd) i(vfb) i(vbias)

* Stop four held cycles after LOCKED, or 104 cycles after reset release.
stop when v(locked) > 0.5
tran 20p 2350n
let stopped_at = time[length(time) - 1]
if stopped_at < 2.349e-6
  let hold_until = stopped_at + 95n
  delete all
  stop when time > $&hold_until
  resume
end

* waveforms and final state for the post script
set wr_singlescale
set wr_vecnames
let clk_in = v(clk_in)
let ref = v(xdut.ref)
let fb = v(clk_fb)
let rst_n = v(rst_n)
let locked = v(locked) * v(vdd)
let idd = -(i(vdd) + i(vfb) + i(vbias)) * 1e6
wrdata waves.txt clk_in ref fb rst_n locked idd
let last = length(time) - 1
let end_time = time[last]
let half = v(vdd)[last] / 2
let final_vdd = v(vdd)[last]
let final_vdd_drv = v(vdd_drv)[last]
let final_bpd_en = v(bpd_en)[last]
let final_range = v(range_flag)[last] * v(vdd)[last]
let final_watchdog = v(watchdog_flag)[last] * v(vdd)[last]
let final_coarse = 16*(v(c4)[last] gt half) + 8*(v(c3)[last] gt half) + 4*(v(c2)[last] gt half) + 2*(v(c1)[last] gt half) + (v(c0)[last] gt half)
let final_fine = 16*(v(f4)[last] gt half) + 8*(v(f3)[last] gt half) + 4*(v(f2)[last] gt half) + 2*(v(f1)[last] gt half) + (v(f0)[last] gt half)
echo "final end_time $&end_time" > final.txt
echo "final vdd $&final_vdd" >> final.txt
echo "final vdd_drv $&final_vdd_drv" >> final.txt
echo "final bpd_en $&final_bpd_en" >> final.txt
echo "final range_flag $&final_range" >> final.txt
echo "final watchdog_flag $&final_watchdog" >> final.txt
echo "final coarse $&final_coarse" >> final.txt
echo "final fine $&final_fine" >> final.txt
.endc
