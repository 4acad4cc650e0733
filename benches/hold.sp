* Skew after lock of a late tile under a tile supply droop and a bias step
.param tile_cnet=1.5p
.param drv_supply={vdd_drv}
.include benches/channel.spice

* 10 % of the 2 uA IBIAS in parallel with it, zero until the deck moves it
IBSTEP bias_supply ibias pwl(0 0 10u 0)

.control
set num_threads=1
save v(clk_in) v(xdut.ref) v(clk_fb) v(rst_n) v(locked) v(range_flag) v(watchdog_flag) v(bpd_en)
+ v(c4) v(c3) v(c2) v(c1) v(c0) v(f4) v(f3) v(f2) v(f1) v(f0) v(vdd) v(vdd_drv) v(vdd_fb)

* lock, or 104 cycles after release
stop when v(locked) > 0.5
stop when time > 2350n
tran 20p 6000n
let last = length(time) - 1
let locked_at = 0
let droop_start = 0
let droop_end = 0
let step_at = 0

if v(locked)[last] > 0.5
  let locked_at = time[last]
  let supply = v(vdd_drv)[last]
  let lowered = supply - 0.05

  * four held cycles
  let droop_start = locked_at + 80n
  delete all
  stop when time > $&droop_start
  resume

  * VDD_DRV and VDD_FB 50 mV down over 200 ns, then ten cycles
  let droop_end = droop_start + 200n
  alter @vdrv[pwl] = [ 0 0 50n $&supply $&droop_start $&supply $&droop_end $&lowered ]
  alter @vfb[pwl] = [ 0 0 50n $&supply $&droop_start $&supply $&droop_end $&lowered ]
  let step_at = droop_end + 200n
  delete all
  stop when time > $&step_at
  resume

  * IBIAS 10 % up in 1 ns, then ten more cycles and a half
  let step_end = step_at + 1n
  alter @ibstep[pwl] = [ 0 0 $&step_at 0 $&step_end 0.2u ]
  let hold_until = step_at + 215n
  delete all
  stop when time > $&hold_until
  resume
end

* waveforms and final state for the post script
set wr_singlescale
set wr_vecnames
let last = length(time) - 1
let half = v(vdd)[last] / 2
let clk_in = v(clk_in)
let ref = v(xdut.ref)
let fb = v(clk_fb)
let rst_n = v(rst_n)
let locked = v(locked) * v(vdd)
let bpd_en = v(bpd_en)
let vdd_drv = v(vdd_drv)
let coarse = 16*(v(c4) gt half) + 8*(v(c3) gt half) + 4*(v(c2) gt half) + 2*(v(c1) gt half) + (v(c0) gt half)
let fine = 16*(v(f4) gt half) + 8*(v(f3) gt half) + 4*(v(f2) gt half) + 2*(v(f1) gt half) + (v(f0) gt half)
wrdata waves.txt clk_in ref fb rst_n locked bpd_en vdd_drv coarse fine
let end_time = time[last]
let final_vdd = v(vdd)[last]
let final_vdd_drv = v(vdd_drv)[last]
let final_vdd_fb = v(vdd_fb)[last]
let final_bpd_en = v(bpd_en)[last]
let final_range = v(range_flag)[last] * v(vdd)[last]
let final_watchdog = v(watchdog_flag)[last] * v(vdd)[last]
echo "final end_time $&end_time" > final.txt
echo "final vdd $&final_vdd" >> final.txt
echo "final vdd_drv $&final_vdd_drv" >> final.txt
echo "final vdd_fb $&final_vdd_fb" >> final.txt
echo "final bpd_en $&final_bpd_en" >> final.txt
echo "final range_flag $&final_range" >> final.txt
echo "final watchdog_flag $&final_watchdog" >> final.txt
echo "final locked_at $&locked_at" >> final.txt
echo "final droop_start $&droop_start" >> final.txt
echo "final droop_end $&droop_end" >> final.txt
echo "final step_at $&step_at" >> final.txt
echo "final droop_mv 50" >> final.txt
echo "final bias_step_percent 10" >> final.txt
.endc
.end
