* Reset after lock of a late tile: 1.5 pF net, tile driver 100 mV below VDD
.param tile_cnet=1.5p
.param drv_supply={vdd_drv}
.include benches/channel.spice

.control
set num_threads=1
save v(clk_in) v(xdut.ref) v(clk_fb) v(rst_n) v(locked) v(range_flag) v(watchdog_flag) v(bpd_en)
+ v(c4) v(c3) v(c2) v(c1) v(c0) v(f4) v(f3) v(f2) v(f1) v(f0) v(vdd) v(vdd_drv)

* first lock, or 104 cycles after release
stop when v(locked) > 0.5
stop when time > 2350n
tran 20p 6000n
let last = length(time) - 1

* We wait four held cycles, then pick the next rising edge of CLK_IN. The
* reset must come 3 ns after an edge found in this run, because lock time
* and the clock buffer's delay both move with the corner.
if v(locked)[last] > 0.5
  let half = v(vdd)[last] / 2
  let vdd_now = v(vdd)[last]
  let wait_until = time[last] + 80n
  delete all
  stop when time > $&wait_until
  resume
  delete all
  stop when v(clk_in) < $&half
  resume
  delete all
  stop when v(clk_in) > $&half
  resume

  * edge time between the last two points
  let last = length(time) - 1
  let fraction = (half - v(clk_in)[last - 1]) / (v(clk_in)[last] - v(clk_in)[last - 1])
  let edge = time[last - 1] + fraction * (time[last] - time[last - 1])
  let assert_at = edge + 3n - 0.1n
  let assert_end = assert_at + 0.2n
  let release_at = assert_at + 40n
  let release_end = release_at + 0.2n
  echo "reset asserted from $&assert_at, CLK_IN edge at $&edge"

  * RST_N low for two cycles, on the same source as the power-up reset
  alter @vrst[pwl] = [ 0 0 255n 0 255.2n $&vdd_now $&assert_at $&vdd_now $&assert_end 0 $&release_at 0 $&release_end $&vdd_now ]
  let settled = release_end + 1n
  delete all
  stop when time > $&settled
  resume

  * relock, or 104 cycles after release
  let give_up = release_end + 2080n
  delete all
  stop when v(locked) > 0.5
  stop when time > $&give_up
  resume
  let last = length(time) - 1
  if v(locked)[last] > 0.5
    let hold_until = time[last] + 95n
    delete all
    stop when time > $&hold_until
    resume
  end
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
let coarse = 16*(v(c4) gt half) + 8*(v(c3) gt half) + 4*(v(c2) gt half) + 2*(v(c1) gt half) + (v(c0) gt half)
let fine = 16*(v(f4) gt half) + 8*(v(f3) gt half) + 4*(v(f2) gt half) + 2*(v(f1) gt half) + (v(f0) gt half)
wrdata waves.txt clk_in ref fb rst_n locked bpd_en coarse fine
let end_time = time[last]
let final_vdd = v(vdd)[last]
let final_vdd_drv = v(vdd_drv)[last]
let final_bpd_en = v(bpd_en)[last]
let final_range = v(range_flag)[last] * v(vdd)[last]
let final_watchdog = v(watchdog_flag)[last] * v(vdd)[last]
echo "final end_time $&end_time" > final.txt
echo "final vdd $&final_vdd" >> final.txt
echo "final vdd_drv $&final_vdd_drv" >> final.txt
echo "final bpd_en $&final_bpd_en" >> final.txt
echo "final range_flag $&final_range" >> final.txt
echo "final watchdog_flag $&final_watchdog" >> final.txt
.endc
.end
