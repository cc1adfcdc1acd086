power: one full-scale conversion in a 1 us frame, the rate of one million conversions a second
.include benches/harness.inc
.include benches/hantic_ctrl_short.spice

* CONTROL LEVELS
* Short start (8 ns reset, bench build of the logic): every event comes 512 ns before the product sequence
VRSTN rst_n 0 pwl(0 0 8n 0 8.05n {vddd})
VHOLD hold 0 0
VHC1 hcell1 0 0
VHC0 hcell0 0 0
VTEST test 0 0

* FRAME
* 5.85 ns, ended by the CLKTS rise at 97 ns
VFRAME frame_src 0 pwl(0 0 91.15n 0 91.18n {vdd} 101.15n {vdd} 101.18n 0)

.tran 200p 500n
.control
set xtrtol=2
save vdda vddd vdda#branch vddd#branch
run
* The conversion and the re-arm that follows it are over by 400 ns, and from then on the converter
* sits armed with the clocks running, which repeats every 4 ns. The supply charge of 88 to 400 ns
* plus the armed current of 400 to 500 ns for the rest of the 1 us frame gives the same average as
* simulating the frame to its end.
meas tran qdda integ i(VDDA) from=88n to=400n
meas tran qddd integ i(VDDD) from=88n to=400n
meas tran idda_armed avg i(VDDA) from=400n to=500n
meas tran iddd_armed avg i(VDDD) from=400n to=500n
meas tran vdda_v avg v(vdda) from=88n to=500n
meas tran vddd_v avg v(vddd) from=88n to=500n
let idda = (qdda + idda_armed*688e-9)/1e-6
let iddd = (qddd + iddd_armed*688e-9)/1e-6
let analog_mw = -idda*vdda_v*1e3
let logic_mw = -iddd*vddd_v*1e3
print analog_mw logic_mw
wrdata conv.txt v(frame) v(clkts) v(clkcnt) v(p) v(taken) v(arm) v(run) v(cmp) v(valid)
+ v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cell1) v(cell0) v(timeout) v(tflag) v(tlong) v(test)
+ v(xcore.rbus) v(xcore.xarray.c0) v(xcore.xarray.c1) v(xcore.xarray.c2) v(xcore.xarray.c3)
.endc
.end
