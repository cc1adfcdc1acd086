cells: one 4.1 ns interval into each cell, written back to back, then read
.include benches/harness.inc

* CONTROL LEVELS
VRSTN rst_n 0 pwl(0 0 40n 0 40.05n {vddd})
VHOLD hold 0 0
VHC1 hcell1 0 0
VHC0 hcell0 0 0
VTEST test 0 0

* FRAMES
* 4.1 ns, ended by the CLKTS rises at 609, 689, 769 and 849 ns
VFRAME frame_src 0 pwl(0 0
+ 604.9n 0 604.93n {vdd} 614.9n {vdd} 614.93n 0
+ 684.9n 0 684.93n {vdd} 694.9n {vdd} 694.93n 0
+ 764.9n 0 764.93n {vdd} 774.9n {vdd} 774.93n 0
+ 844.9n 0 844.93n {vdd} 854.9n {vdd} 854.93n 0)

.tran 200p 1450n
.control
run
wrdata conv.txt v(frame) v(clkts) v(clkcnt) v(p) v(taken) v(arm) v(run) v(cmp) v(valid)
+ v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cell1) v(cell0) v(timeout) v(tflag) v(tlong) v(test)
+ v(xcore.rbus) v(xcore.xarray.c0) v(xcore.xarray.c1) v(xcore.xarray.c2) v(xcore.xarray.c3)
.endc
.end
