gain: held cell, three external intervals, then the test-mode pair
.include benches/harness.inc

* CONTROL LEVELS
VRSTN rst_n 0 pwl(0 0 40n 0 40.05n {vddd})
VHOLD hold 0 {vddd}
VHC1 hcell1 0 0
VHC0 hcell0 0 0
VTEST test 0 pwl(0 0 1460n 0 1460.05n {vddd})

* FRAMES
* 2.2, 4.0 and 5.8 ns, each ended by the CLKTS rise at 609, 861 and 1169 ns
VFRAME frame_src 0 pwl(0 0
+ 606.8n 0 606.83n {vdd} 616.8n {vdd} 616.83n 0
+ 857n 0 857.03n {vdd} 867n {vdd} 867.03n 0
+ 1163.2n 0 1163.23n {vdd} 1173.2n {vdd} 1173.23n 0)

.tran 200p 2100n
.control
run
wrdata conv.txt v(frame) v(clkts) v(clkcnt) v(p) v(taken) v(arm) v(run) v(cmp) v(valid)
+ v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cell1) v(cell0) v(timeout) v(tflag) v(tlong) v(test)
+ v(xcore.rbus) v(xcore.xarray.c0) v(xcore.xarray.c1) v(xcore.xarray.c2) v(xcore.xarray.c3)
.endc
.end
