model wgen: width generator start and stop delays, decision offset D and test launcher delays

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
save v(vdda) v(vddd) v(clkcnt) v(clkts) v(frame) v(p)

* RESULTS KEPT ACROSS RUNS
* Each tran opens a new plot, so every scalar used after its run is made here first.
let iterations = 12
let step = 0
let offset = 0
let supply = 0
let mid = 0
let clock_fall = 0
let pin_delay = 0
let caught = 0
let logic_supply = 0
let start_s = 0
let stop_s = 0
let test_start_s = 0
let test_stop_s = 0
let d_s = 0
let early = 7n - 500p
let late = 7n + 300p
let frame_pulse = vector(7)
let start_pulse = vector(7)
let stop_pulse = vector(7)
let frame_pulse[3] = 30p
let frame_pulse[4] = 30p
let frame_pulse[5] = 3n
let frame_pulse[6] = 1u

* START AND STOP DELAYS
* The frame at 6.5 ns is caught by the CLKTS fall at 7 ns, so P ends at the rise at 9 ns.
tran 20p 10.5n
let supply = v(vdda)[0]
let mid = supply / 2
let logic_supply = v(vddd)[0]
meas tran clock_fall_pin when v(clkts)=mid fall=2
meas tran frame_pin when v(frame)=mid rise=1
meas tran clock_rise_pin when v(clkts)=mid rise=3
meas tran p_rise when v(p)=mid rise=1
meas tran p_fall when v(p)=mid fall=1
let clock_fall = clock_fall_pin
let pin_delay = frame_pin - 6.5n
let start_s = p_rise - frame_pin
let stop_s = p_fall - clock_rise_pin
let frame_pulse[1] = supply

* BISECTION
* A frame 0.5 ns ahead of the falling CLKTS edge at 7 ns is caught by it, one 0.3 ns after
* it is not. Twelve halvings of 0.8 ns leave 0.2 ps. A caught frame's P ends after the CLKTS
* rise at 9 ns (0.62 ns after it at ss_cold), and one not caught runs to 13 ns.
while step lt iterations
  let offset = (early + late) / 2
  let frame_pulse[2] = offset
  alter @VFRAME[pulse] = frame_pulse
  tran 20p 11n
  let caught = v(p)[length(time) - 1] lt mid
  if caught
    let early = offset
  else
    let late = offset
  end
  let step = step + 1
end
let d_s = clock_fall - (early + late) / 2 - pin_delay

* TEST LAUNCHER
* TSTART is raised after the CLKCNT edge at 5 ns and TSTOP after the one at 7 ns, so P runs
* from the 7 ns edge to the 9 ns one.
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
meas tran test_edge when v(clkcnt)=mid rise=4
meas tran test_stop_edge when v(clkcnt)=mid rise=5
meas tran test_rise when v(p)=mid rise=1
meas tran test_fall when v(p)=mid fall=1
let test_start_s = test_rise - test_edge
let test_stop_s = test_fall - test_stop_edge

print start_s
print stop_s
print d_s
print test_start_s
print test_stop_s
.endc
.end
