power: one full-scale conversion in a 1 us frame, the rate of one million conversions a second
.include benches/harness.inc

* CONTROL LEVELS
VRSTN rst_n 0 pwl(0 0 40n 0 40.05n {vddd})
VHOLD hold 0 0
VHC1 hcell1 0 0
VHC0 hcell0 0 0
VTEST test 0 0

* FRAME
* 5.85 ns, ended by the CLKTS rise at 609 ns
VFRAME frame_src 0 pwl(0 0 603.15n 0 603.18n {vdd} 613.15n {vdd} 613.18n 0)

.tran 200p 1600n
.control
run
meas tran idda avg i(VDDA) from=600n to=1600n
meas tran iddd avg i(VDDD) from=600n to=1600n
meas tran vdda_v avg v(vdda) from=600n to=1600n
meas tran vddd_v avg v(vddd) from=600n to=1600n
let analog_mw = -idda*vdda_v*1e3
let logic_mw = -iddd*vddd_v*1e3
print analog_mw logic_mw
wrdata conv.txt v(frame) v(clkts) v(clkcnt) v(p) v(taken) v(arm) v(run) v(cmp) v(valid)
+ v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cell1) v(cell0) v(timeout) v(tflag) v(tlong) v(test)
+ v(xcore.rbus) v(xcore.xarray.c0) v(xcore.xarray.c1) v(xcore.xarray.c2) v(xcore.xarray.c3)
.endc
.end
