hantic_logic smoke test: reset, one frame, one rundown
.include sg13g2_stdcell.spice
.include benches/hantic_logic.spice
.include benches/hantic_ctrl.spice

* SUPPLY AND CLOCK
VDDD vddd 0 {vddd}
VCLK clk_src 0 pulse(0 {vddd} 1n 50p 50p 950p 2n)
RCLK clk_src clkcnt 100

* BENCH LEVELS
VRST rst_n 0 pwl(0 0 10n 0 10.05n {vddd})
VLOW low 0 0

* ANALOG STAND-INS
* The first ARM rises at 561.2 ns. The frame comes 11 ns later, 4.6 ns before the
* CLKTS edge at 577.025 ns that ends P. TAKEN falls 1.1 ns after ARM (585.2 ns).
* CMP rises 5 ns after RUN (587.2 ns) and falls 10 ns + 32 x 4.6 ns after it.
VFRAME frame 0 pwl(0 0 572.4n 0 572.45n {vddd} 582.4n {vddd} 582.45n 0)
VP p 0 pwl(0 0 572.5n 0 572.55n {vddd} 577.1n {vddd} 577.15n 0)
VTAKEN taken 0 pwl(0 0 572.5n 0 572.55n {vddd} 586.3n {vddd} 586.35n 0)
VCMP cmp 0 pwl(0 0 592.2n 0 592.25n {vddd} 744.4n {vddd} 744.45n 0)

XL vddd 0 clkcnt rst_n low low low low cmp p taken frame
+ wrst arm tmode tstart tstop run brst wsel3 wsel2 wsel1 wsel0 clr3 clr2 clr1 clr0
+ rsel3 rsel2 rsel1 rsel0 valid code8 code7 code6 code5 code4 code3 code2 code1 code0
+ cell1 cell0 timeout tflag tlong stop hantic_logic

* LOADS
* Each control line drives roughly one switch gate and its wire.
CL1 wrst 0 5f
CL2 arm 0 5f
CL3 tmode 0 5f
CL4 tstart 0 5f
CL5 tstop 0 5f
CL6 run 0 5f
CL7 brst 0 5f
CL8 wsel3 0 5f
CL9 wsel2 0 5f
CL10 wsel1 0 5f
CL11 wsel0 0 5f
CL12 clr3 0 5f
CL13 clr2 0 5f
CL14 clr1 0 5f
CL15 clr0 0 5f
CL16 rsel3 0 5f
CL17 rsel2 0 5f
CL18 rsel1 0 5f
CL19 rsel0 0 5f

.tran 50p 1u
.save vddd clkcnt rst_n frame p taken cmp wrst arm wsel0 wsel1 clr0 rsel0 run brst valid stop
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 cell1 cell0 timeout tflag tlong

.control
run
meas tran supply find v(vddd) at=1n
let half = 0.5*supply
meas tran wrst_fall when v(wrst)=half fall=1
meas tran wsel_rise when v(wsel0)=half rise=1
meas tran arm_rise when v(arm)=half rise=1
meas tran run_rise when v(run)=half rise=1
meas tran cmp_fall when v(cmp)=half fall=1
meas tran stop_rise when v(stop)=half rise=1
meas tran valid_rise when v(valid)=half rise=1
meas tran c8 find v(code8) when v(valid)=half fall=1
meas tran c7 find v(code7) when v(valid)=half fall=1
meas tran c6 find v(code6) when v(valid)=half fall=1
meas tran c5 find v(code5) when v(valid)=half fall=1
meas tran c4 find v(code4) when v(valid)=half fall=1
meas tran c3 find v(code3) when v(valid)=half fall=1
meas tran c2 find v(code2) when v(valid)=half fall=1
meas tran c1 find v(code1) when v(valid)=half fall=1
meas tran c0 find v(code0) when v(valid)=half fall=1
meas tran n1 find v(cell1) when v(valid)=half fall=1
meas tran n0 find v(cell0) when v(valid)=half fall=1
meas tran to find v(timeout) when v(valid)=half fall=1
meas tran valids integ v(valid) from=0 to=1u

let code = (c8 gt half)*256 + (c7 gt half)*128 + (c6 gt half)*64 + (c5 gt half)*32 + (c4 gt half)*16 + (c3 gt half)*8 + (c2 gt half)*4 + (c1 gt half)*2 + (c0 gt half)
let cell = (n1 gt half)*2 + (n0 gt half)
let timeout_flag = to gt half
let valid_count = valids/(supply*2n)
let first_select_cycles = (wsel_rise - 10n)/2n
let settle_cycles = (arm_rise - wsel_rise)/2n
let rundown_ns = (cmp_fall - run_rise)*1e9
let stop_latency_ns = (stop_rise - 577.025n)*1e9
print code cell timeout_flag valid_count first_select_cycles settle_cycles rundown_ns stop_latency_ns
.endc
.end
