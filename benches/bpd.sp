Detector offset with the real REF and planted CLK_FB edges
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include tile_net.spice
.include spice/tile_driver.spice
.include spice/replica_driver.spice
.option num_threads=1 reltol=1e-4
.param shift=0 start=0.5n enable={vdd} wake=1

* supplies, VDD_FB tied to the driver supply
VDD VDD 0 {vdd}
VSRC VDDSRC 0 {vdd}
VDRV VDD_DRV 0 {vdd_drv}
VFB VDD_DRV VDD_FB 0

* identical sources, the tile one shifted. The edges come early in each run,
* because every step of the grid costs time, also before them.
VCLKR CLKR 0 pulse(0 {vdd} {start} 100p 100p 9.9n 20n)
VCLKT CLKT 0 pulse(0 {vdd} {start+shift} 100p 100p 9.9n 20n)
XSRCR CLKR 0 0 VDDSRC VDDSRC IN_REP sky130_fd_sc_hd__buf_2
XSRCT CLKT 0 0 VDDSRC VDDSRC IN_TILE sky130_fd_sc_hd__buf_2

* planted tile path
XTILE IN_TILE CLK_TILE VDD_DRV 0 tile_driver
XNET CLK_TILE CLK_FB 0 tile_net cnet=1.5p
Cwire_fb CLK_FB 0 3f

* reference path
XREP IN_REP REF VDD 0 replica_driver
Cwire_ref REF 0 3f

* detector and its loads, enabled through a kit buffer as in the channel
VEN EN_SOURCE 0 pwl(0 {enable} {wake} {enable} {wake+20p} {vdd})
XEN EN_SOURCE 0 0 VDDSRC VDDSRC BPD_EN sky130_fd_sc_hd__buf_1
XBPD REF CLK_FB BPD_EN LATE EARLY VDD VDD_FB 0 bpd
XLL LATE 0 0 VDD VDD LATE_OUT sky130_fd_sc_hd__inv_1
XLE EARLY 0 0 VDD VDD EARLY_OUT sky130_fd_sc_hd__inv_1
Cwire_late LATE 0 5f
Cwire_early EARLY 0 5f

.control
set num_threads=1
save CLK_FB REF LATE EARLY VDD VDD_DRV BPD_EN

* Loop state lives in shell variables, because every tran opens a new plot.

* A 4 ps step moves the offset by less than 0.01 ps against a 2 ps step at
* tt and ss_cold, and an 8 ps step moves it by 0.4 ps at tt.

* nominal shift, held to the sampling instant
tran 4p 10.5n
let vh = v(vdd)[0]/2
let vdh = v(vdd_drv)[0]/2
set vh = "$&vh"
set vdh = "$&vdh"
meas tran t_fb when v(clk_fb)=$vdh rise=1
meas tran t_ref when v(ref)=$vh rise=1
meas tran late_hold find v(late) at=10.3n
meas tran early_hold find v(early) at=10.3n
let skew_nominal = (t_fb - t_ref)*1e12
let held = (late_hold gt vh) + 2*(early_hold gt vh)
echo "skew_nominal_ps = $&skew_nominal"
echo "decision_at_sample = $&held"

* bisection on the shift, inside a 200 ps bracket, to 0.4 ps
let lo = -skew_nominal*1e-12 - 100e-12
let hi = -skew_nominal*1e-12 + 100e-12
set lo = "$&lo"
set hi = "$&hi"
set skew_lo = 0
set skew_hi = 0
set late_lo = 0
set bracket_ok = 1
set closest = 1e6
set resolve_ps = 0
set step = 0
let step = 0

while step lt 11
  if step eq 0
    let shift = $lo
  end
  if step eq 1
    let shift = $hi
  end
  if step gt 1
    let shift = ($lo + $hi)/2
  end
  set shift = "$&shift"
  alterparam shift = $shift
  reset
  tran 4p 5.5n
  let step = $step
  let t_fb = -1
  let t_ref = -1
  let t_out = -1
  meas tran t_fb when v(clk_fb)=$vdh rise=1
  meas tran t_ref when v(ref)=$vh rise=1
  meas tran late_v find v(late) at=5.4n
  let skew = (t_fb - t_ref)*1e12
  let is_late = late_v gt $vh
  if is_late
    meas tran t_out when v(late)=$vh rise=1
  else
    meas tran t_out when v(early)=$vh rise=1
  end
  let t_later = max(t_fb, t_ref)
  let resolve = (t_out - t_later)*1e12
  if step eq 0
    set late_lo = "$&is_late"
    set skew_lo = "$&skew"
  end
  if step eq 1
    set skew_hi = "$&skew"
    if is_late eq $late_lo
      set bracket_ok = 0
    end
  end
  if step gt 1
    if is_late eq $late_lo
      set lo = "$shift"
      set skew_lo = "$&skew"
    else
      set hi = "$shift"
      set skew_hi = "$&skew"
    end
  end
  let distance = abs(skew - ($skew_lo + $skew_hi)/2)
  if step gt 1
    if distance lt $closest
      set closest = "$&distance"
      set resolve_ps = "$&resolve"
    end
  end
  echo "step $&step skew_ps $&skew late $&is_late resolve_ps $&resolve"
  let step = step + 1
  set step = "$&step"
end

let offset = ($skew_lo + $skew_hi)/2
echo "bracket_ok = $bracket_ok"
echo "offset_ps = $&offset"
echo "resolve_ps = $resolve_ps"

* input load with the detector enabled, nominal shift
alterparam shift = 0
reset
tran 4p 5.5n
meas tran t_ref_on when v(ref)=$vh rise=1
meas tran t_fb_on when v(clk_fb)=$vdh rise=1
set t_ref_on = "$&t_ref_on"
set t_fb_on = "$&t_fb_on"

* disabled detector must hold both outputs low and keep its input load
alterparam enable = 0
reset
tran 4p 5.5n
meas tran late_off max v(late) from=0.1n to=5.5n
meas tran early_off max v(early) from=0.1n to=5.5n
let off_max = max(late_off, early_off)
echo "disabled_max_v = $&off_max"
meas tran t_ref_off when v(ref)=$vh rise=1
meas tran t_fb_off when v(clk_fb)=$vdh rise=1
let ref_shift = (t_ref_off - $t_ref_on)*1e12
let fb_shift = (t_fb_off - $t_fb_on)*1e12
echo "ref_shift_ps = $&ref_shift"
echo "fb_shift_ps = $&fb_shift"
set t_ref_off = "$&t_ref_off"
set t_fb_off = "$&t_fb_off"

* Wake from the disabled state, BPD_EN's source 4 ns ahead of the clocks.
* A tracking wake raises BPD_EN at a CLK_CTRL rising edge, about 12 ns ahead
* of the next compared edges, so this leaves the detector less time to settle
* than a wake does. At ss_cold it has not quite settled 3.3 ns after the rise.
alterparam start = 4.5n
alterparam wake = 0.5n
reset
tran 4p 9.5n
meas tran t_woken when v(bpd_en)=$vh rise=1
meas tran t_ref_wake when v(ref)=$vh rise=1
meas tran t_fb_wake when v(clk_fb)=$vdh rise=1
meas tran late_wake max v(late) from=5n to=9.5n
meas tran early_wake max v(early) from=5n to=9.5n
let woken_ahead = (t_ref_wake - t_woken)*1e9
let decided = max(late_wake, early_wake) gt $vh
echo "wake_ahead_ns = $&woken_ahead"

* The figures stand only if the woken detector decided on these edges
if decided
  let ref_shift_rise = (t_ref_wake - 4e-9 - $t_ref_off)*1e12
  let fb_shift_rise = (t_fb_wake - 4e-9 - $t_fb_off)*1e12
  echo "ref_shift_rise_ps = $&ref_shift_rise"
  echo "fb_shift_rise_ps = $&fb_shift_rise"
else
  echo "wake: the detector made no decision after BPD_EN rose"
end
.endc
.end
