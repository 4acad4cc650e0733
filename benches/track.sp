* Tracking of a late tile through a tile supply droop after lock, N = 16
.param tile_cnet=1.5p
.param drv_supply={vdd_drv}
.include benches/channel.spice

.control
set num_threads=1
save v(clk_in) v(xdut.ref) v(clk_fb) v(rst_n) v(locked) v(range_flag) v(watchdog_flag) v(track_limit) v(bpd_en)
+ v(c4) v(c3) v(c2) v(c1) v(c0) v(f4) v(f3) v(f2) v(f1) v(f0) v(vdd) v(vdd_drv) v(vdd_fb)
+ i(vdd) i(vfb) i(vbias)

* TRACK rises right after the supply ramp, long before reset release
stop when time > 50n
tran 20p 10000n
let last = length(time) - 1
let vdd_now = v(vdd)[last]
let half = vdd_now / 2
let track_at = time[last] + 1n
let track_end = track_at + 0.2n
alter @vtrack[pwl] = [ 0 0 $&track_at 0 $&track_end $&vdd_now ]

* lock, or 104 cycles after release
delete all
stop when v(locked) > 0.5
stop when time > 2350n
resume
let last = length(time) - 1
let locked_at = 0
let wake_end = 0
let droop_start = 0
let droop_end = 0
let wakes = 0
let followed = 0

if v(locked)[last] > 0.5
  let locked_at = time[last]

  * LOCKED can be seen a little before BPD_EN's buffer has fallen
  if v(bpd_en)[last] > half
    let give_up = time[last] + 20n
    delete all
    stop when v(bpd_en) < $&half
    stop when time > $&give_up
    resume
    let last = length(time) - 1
  end

  * first wake, within N cycles of lock
  let give_up = time[last] + 800n
  delete all
  stop when v(bpd_en) > $&half
  stop when time > $&give_up
  resume
  let last = length(time) - 1
  if v(bpd_en)[last] > half
    let give_up = time[last] + 400n
    delete all
    stop when v(bpd_en) < $&half
    stop when time > $&give_up
    resume
    let last = length(time) - 1
    if v(bpd_en)[last] < half
      let wake_end = time[last]
    end
  end
end

* The droop starts a cycle after the first wake, whose step has landed by
* then, and takes 200 ns as in the hold bench. Tracking moves one fine step
* in 16 cycles at most, so the 9 ps that 50 mV gives at tt arrives about four
* times faster than tracking can follow, and the droop is over before the
* next wake takes its first decision.
if wake_end > 0
  let supply = v(vdd_drv)[last]
  let lowered = supply - 0.05
  let droop_start = wake_end + 20n
  let droop_end = droop_start + 200n
  delete all
  stop when time > $&droop_start
  resume
  alter @vdrv[pwl] = [ 0 0 50n $&supply $&droop_start $&supply $&droop_end $&lowered ]
  alter @vfb[pwl] = [ 0 0 50n $&supply $&droop_start $&supply $&droop_end $&lowered ]

  * Each wake's step has landed by the start of the next wake. The run stops
  * at the first wake after the code has stepped back against the way it
  * followed the droop, or after 12 wakes.
  let last = length(time) - 1
  let previous = 16*(v(f4)[last] gt half) + 8*(v(f3)[last] gt half) + 4*(v(f2)[last] gt half) + 2*(v(f1)[last] gt half) + (v(f0)[last] gt half)
  let direction = 0
  let searching = 1
  while searching > 0
    let give_up = time[last] + 800n
    delete all
    stop when v(bpd_en) > $&half
    stop when time > $&give_up
    resume
    let last = length(time) - 1
    if v(bpd_en)[last] < half
      let searching = 0
    else
      let wakes = wakes + 1
      let fine = 16*(v(f4)[last] gt half) + 8*(v(f3)[last] gt half) + 4*(v(f2)[last] gt half) + 2*(v(f1)[last] gt half) + (v(f0)[last] gt half)
      let moved = fine - previous
      if moved ne 0
        if direction eq 0
          let direction = moved
        else
          if moved * direction < 0
            let followed = 1
            let searching = 0
          end
        end
      end
      let previous = fine
      let wake_at = time[last]
      echo "wake $&wakes after the droop at $&wake_at s, fine code $&fine"
      if wakes ge 12
        let searching = 0
      end
      if searching > 0
        let give_up = time[last] + 400n
        delete all
        stop when v(bpd_en) < $&half
        stop when time > $&give_up
        resume
        let last = length(time) - 1
        if v(bpd_en)[last] > half
          let searching = 0
        end
      end
    end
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
let vdd_drv = v(vdd_drv)
let coarse = 16*(v(c4) gt half) + 8*(v(c3) gt half) + 4*(v(c2) gt half) + 2*(v(c1) gt half) + (v(c0) gt half)
let fine = 16*(v(f4) gt half) + 8*(v(f3) gt half) + 4*(v(f2) gt half) + 2*(v(f1) gt half) + (v(f0) gt half)
let idd = -(i(vdd) + i(vfb) + i(vbias)) * 1e6
wrdata waves.txt clk_in ref fb rst_n locked bpd_en vdd_drv coarse fine idd
let end_time = time[last]
let final_vdd = v(vdd)[last]
let final_vdd_drv = v(vdd_drv)[last]
let final_vdd_fb = v(vdd_fb)[last]
let final_range = v(range_flag)[last] * v(vdd)[last]
let final_watchdog = v(watchdog_flag)[last] * v(vdd)[last]
let final_track_limit = v(track_limit)[last] * v(vdd)[last]
echo "final end_time $&end_time" > final.txt
echo "final vdd $&final_vdd" >> final.txt
echo "final vdd_drv $&final_vdd_drv" >> final.txt
echo "final vdd_fb $&final_vdd_fb" >> final.txt
echo "final range_flag $&final_range" >> final.txt
echo "final watchdog_flag $&final_watchdog" >> final.txt
echo "final track_limit $&final_track_limit" >> final.txt
echo "final locked_at $&locked_at" >> final.txt
echo "final droop_start $&droop_start" >> final.txt
echo "final droop_end $&droop_end" >> final.txt
echo "final droop_mv 50" >> final.txt
echo "final interval 16" >> final.txt
echo "final wakes_after_droop $&wakes" >> final.txt
echo "final followed $&followed" >> final.txt
.endc
.end
