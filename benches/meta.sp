hantic_wgen metastable window, decision offset and pulse widths
.include sg13g2_stdcell.spice

* SUPPLIES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* CLOCKS AND FRAME THROUGH 100 OHM
* CLKTS crosses mid-supply rising at 1 ns + k 4 ns and falling at 3 ns + k 4 ns.
* CLKCNT rises with CLKTS. The frame source is moved by alter from the control block.
VCLKTS clkts_source 0 pulse(0 {vdd} 0.985n 30p 30p 1.97n 4n)
RCLKTS clkts_source clkts 100
VCLKCNT clkcnt_source 0 pulse(0 {vdd} 0.985n 30p 30p 0.97n 2n)
RCLKCNT clkcnt_source clkcnt 100
VFRAME frame_source 0 pulse(0 {vdd} 6.5n 30p 30p 3n 1u)
RFRAME frame_source frame 100

* LOGIC INPUTS THROUGH KIT BUFFERS
VWRST wrst_in 0 pwl(0 {vddd} 3n {vddd} 3.03n 0)
VARM arm_in 0 pwl(0 0 4n 0 4.03n {vddd})
VTMODE tmode_in 0 0
VTSTART tstart_in 0 pulse(0 {vddd} 1u 30p 30p 1.97n 2u)
VTSTOP tstop_in 0 pulse(0 {vddd} 1u 30p 30p 10n 2u)
XBWRST wrst wrst_in vddd 0 sg13g2_buf_2
XBARM arm arm_in vddd 0 sg13g2_buf_2
XBTMODE tmode tmode_in vddd 0 sg13g2_buf_2
XBTSTART tstart tstart_in vddd 0 sg13g2_buf_2
XBTSTOP tstop tstop_in vddd 0 sg13g2_buf_2

* WIDTH GENERATOR AND ITS LOADS
XDUT vdda 0 wrst frame clkts clkcnt arm tmode tstart tstop p taken hantic_wgen
CP p 0 60f                                     $ array gate logic and write dummy driver
CTAKEN taken 0 20f                             $ array
XBTAKEN taken_logic taken vddd 0 sg13g2_buf_1

.control
set numdgt=12
save v(vdda) v(vddd) v(clkcnt) v(clkts) v(frame) v(p) v(taken) v(xdut.sample) i(VDDA)

* RESULTS KEPT ACROSS RUNS
* Each tran opens a new plot, so every scalar used after its run is made here first. Widths
* stay 0 when P does not pulse, so a missing edge shows as a figure and fails no measure.
let iterations = 48
let offsets = vector(iterations + 2)
let settles = vector(iterations + 2)
let decisions = vector(iterations + 2)
let step = 0
let offset = 0
let supply = 0
let mid = 0
let clock_fall = 0
let pin_delay = 0
let width_before_ns = 0
let width_after_ns = 0
let taken_v = 0
let power_uw = 0
let test_short_ns = 0
let test_long_ns = 0
let test_start_ps = 0
let test_taken_v = 0
let logic_supply = 0
let early = 7n - 500p
let late = 7n + 300p

* SOURCE PULSES
let frame_pulse = vector(7)
let start_pulse = vector(7)
let stop_pulse = vector(7)
let frame_pulse[3] = 30p
let frame_pulse[4] = 30p
let frame_pulse[5] = 3n
let frame_pulse[6] = 1u

* SUPPLY AND PIN DELAYS
tran 20p 8.95n
let supply = v(vdda)[0]
let mid = supply / 2
meas tran clock_fall_pin when v(clkts)=mid fall=2
meas tran frame_pin when v(frame)=mid rise=1
let clock_fall = clock_fall_pin
let pin_delay = frame_pin - 6.5n
let frame_pulse[1] = supply
let logic_supply = v(vddd)[0]

* BISECTION
* The sample is taken at the falling CLKTS edge near 7 ns. A frame 0.5 ns ahead of it is
* caught by it and one 0.3 ns after it is not. Both ends are run first and printed. 48 halvings
* of 0.8 ns end near 3e-21 s, well above the 1e-24 s step of a double at 7 ns.
while step lt iterations + 2
  if step eq 0
    let offset = early
  else
    if step eq 1
      let offset = late
    else
      let offset = (early + late) / 2
    end
  end
  let frame_pulse[2] = offset
  alter @VFRAME[pulse] = frame_pulse
  tran 20p 8.95n

  * DECISION AND SETTLING
  * The decision has settled once the loop node leaves 10 to 90% of the supply for good.
  let decision = v(xdut.sample)
  let window = (time gt clock_fall) and (time lt clock_fall + 1.9n)
  let inside = window and (decision gt 0.1 * supply) and (decision lt 0.9 * supply)
  let sample_index = vector(length(time))
  let last = vecmax(inside * sample_index)
  let settle = 0
  if last gt 0
    let next = last + 1
    let t1 = time[$&last]
    let t2 = time[$&next]
    let v1 = decision[$&last]
    let v2 = decision[$&next]
    let edge = 0.1 * supply
    if v2 gt mid
      let edge = 0.9 * supply
    end
    let settle = 1.9n
    if t2 lt clock_fall + 1.9n
      let settle = t1 + (edge - v1) * (t2 - t1) / (v2 - v1) - clock_fall
    end
  end
  let final = decision[length(time) - 1] gt mid
  let offsets[step] = offset
  let settles[step] = settle
  let decisions[step] = final
  if step gt 1
    if final
      let early = offset
    else
      let late = offset
    end
  end
  let step = step + 1
end

* DECISION OFFSET
* D is how far the frame must lead the falling CLKTS edge at the pins to be caught by it.
let flip = (early + late) / 2
let d_ps = (clock_fall - flip - pin_delay) * 1e12
let bracket_ends = decisions[0] - decisions[1]
print d_ps
print bracket_ends

* TIME CONSTANT AND WINDOW
* Near the flip, settling follows t0 + tau ln(1 / |offset - flip|), with its own t0 on each
* side. Each side's line is fitted to its points that settle between 0.3 and 1.8 ns, and the
* window runs between the offsets at which the two lines reach 1 ns. A side with simulated
* points beyond 1 ns is interpolated, else it is extrapolated and window_resolved is 0.
let distance = abs(offsets - flip) + 1e-30
let logd = ln(distance)
let settle_max_ps = vecmax(settles * (settles lt 1.8n)) * 1e12
let window_ps = 0
let window_resolved = 1
let tau_fit_ps = 0
let side = 0
while side lt 2
  let use = (decisions eq side) and (settles gt 0.3n) and (settles lt 1.8n)
  let count = mean(use) * length(use)
  if count lt 3
    let window_ps = 1e3
    let window_resolved = 0
  else
    let mean_x = mean(use * logd) * length(use) / count
    let mean_y = mean(use * settles) * length(use) / count
    let slope = mean(use * (logd - mean_x) * (settles - mean_y)) / mean(use * (logd - mean_x) ^ 2)
    let intercept = mean_y - slope * mean_x
    let window_ps = window_ps + exp((1n - intercept) / slope) * 1e12
    let tau_fit_ps = tau_fit_ps - slope * 0.5e12
    if vecmax(use * settles) lt 1n
      let window_resolved = 0
    end
  end
  let side = side + 1
end
if bracket_ends ne 1
  let window_ps = 1e3
  let window_resolved = 0
end
print tau_fit_ps
print settle_max_ps
print window_resolved
print window_ps
if window_resolved
  echo "note: window_ps lies between simulated settling times on both sides of 1 ns"
else
  echo "note: window_ps is extrapolated from tau_fit_ps on at least one side"
end
print offsets settles decisions

* FRAME 0.5 NS BEFORE AND AFTER THE FALLING EDGE
let frame_pulse[2] = clock_fall - 0.5n - pin_delay
alter @VFRAME[pulse] = frame_pulse
tran 20p 17n
meas tran supply_current avg i(VDDA) from=13n to=17n
let power_uw = -supply_current * supply * 1e6
let pulsed = (vecmax(v(p)) gt mid) and (v(p)[length(time) - 1] lt mid)
if pulsed
  meas tran width_first trig v(p) val=mid rise=1 targ v(p) val=mid fall=1
  let width_before_ns = width_first * 1e9
end
let taken_v = v(taken)[length(time) - 1]
let frame_pulse[2] = clock_fall + 0.5n - pin_delay
alter @VFRAME[pulse] = frame_pulse
tran 20p 14n
let pulsed = (vecmax(v(p)) gt mid) and (v(p)[length(time) - 1] lt mid)
if pulsed
  meas tran width_second trig v(p) val=mid rise=1 targ v(p) val=mid fall=1
  let width_after_ns = width_second * 1e9
end
print width_before_ns
print width_after_ns
print taken_v
print power_uw

* TEST MODE
* TSTART is raised after the CLKCNT edge at 5 ns and TSTOP after the one at 7 ns (short pulse)
* or 11 ns (long pulse), so P should run from the 7 ns edge to the 9 ns or 13 ns one. A frame
* at 6 ns must be ignored.
alter @VTMODE[dc] = logic_supply
let frame_pulse[2] = 6n
alter @VFRAME[pulse] = frame_pulse
let start_pulse[1] = logic_supply
let start_pulse[2] = 5.1n
let start_pulse[3] = 30p
let start_pulse[4] = 30p
let start_pulse[5] = 2n
let start_pulse[6] = 2u
alter @VTSTART[pulse] = start_pulse
let stop_pulse[1] = logic_supply
let stop_pulse[2] = 7.1n
let stop_pulse[3] = 30p
let stop_pulse[4] = 30p
let stop_pulse[5] = 4n
let stop_pulse[6] = 2u
alter @VTSTOP[pulse] = stop_pulse
tran 20p 11n
let pulsed = (vecmax(v(p)) gt mid) and (v(p)[length(time) - 1] lt mid)
if pulsed
  meas tran test_short trig v(p) val=mid rise=1 targ v(p) val=mid fall=1
  meas tran test_edge when v(clkcnt)=mid rise=4
  meas tran test_rise when v(p)=mid rise=1
  let test_short_ns = test_short * 1e9
  let test_start_ps = (test_rise - test_edge) * 1e12
end
let test_taken_v = v(taken)[length(time) - 1]
let stop_pulse[2] = 11.1n
alter @VTSTOP[pulse] = stop_pulse
tran 20p 15n
let pulsed = (vecmax(v(p)) gt mid) and (v(p)[length(time) - 1] lt mid)
if pulsed
  meas tran test_long trig v(p) val=mid rise=1 targ v(p) val=mid fall=1
  let test_long_ns = test_long * 1e9
end
print test_short_ns
print test_long_ns
print test_start_ps
print test_taken_v
.endc
.end
