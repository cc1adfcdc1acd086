gain: held cell, three external intervals, then the test-mode pair
.include benches/harness.inc
.include benches/hantic_ctrl_short.spice

* CONTROL LEVELS
* Short start (8 ns reset, bench build of the logic): every event comes 512 ns before the product sequence
VRSTN rst_n 0 pwl(0 0 8n 0 8.05n {vddd})
VHOLD hold 0 {vddd}
VHC1 hcell1 0 0
VHC0 hcell0 0 0
VTEST test 0 pwl(0 0 948n 0 948.05n {vddd})

* FRAMES
* 2.2, 4.0 and 5.8 ns, each ended by the CLKTS rise at 97, 349 and 657 ns
VFRAME frame_src 0 pwl(0 0
+ 94.8n 0 94.83n {vdd} 104.8n {vdd} 104.83n 0
+ 345n 0 345.03n {vdd} 355n {vdd} 355.03n 0
+ 651.2n 0 651.23n {vdd} 661.2n {vdd} 661.23n 0)

.tran 200p 1588n
.control
run
wrdata conv.txt v(frame) v(clkts) v(clkcnt) v(p) v(taken) v(arm) v(run) v(cmp) v(valid)
+ v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cell1) v(cell0) v(timeout) v(tflag) v(tlong) v(test)
+ v(xcore.rbus) v(xcore.xarray.c0) v(xcore.xarray.c1) v(xcore.xarray.c2) v(xcore.xarray.c3)
.endc
.end
