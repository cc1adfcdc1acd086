cells: one 4.1 ns interval into each cell, written back to back, then read
.include benches/harness.inc
.include benches/hantic_ctrl_short.spice

* CONTROL LEVELS
* Short start (8 ns reset, bench build of the logic): every event comes 512 ns before the product sequence
VRSTN rst_n 0 pwl(0 0 8n 0 8.05n {vddd})
VHOLD hold 0 0
VHC1 hcell1 0 0
VHC0 hcell0 0 0
VTEST test 0 0

* FRAMES
* 4.1 ns, ended by the CLKTS rises at 97, 177, 257 and 337 ns
VFRAME frame_src 0 pwl(0 0
+ 92.9n 0 92.93n {vdd} 102.9n {vdd} 102.93n 0
+ 172.9n 0 172.93n {vdd} 182.9n {vdd} 182.93n 0
+ 252.9n 0 252.93n {vdd} 262.9n {vdd} 262.93n 0
+ 332.9n 0 332.93n {vdd} 342.9n {vdd} 342.93n 0)

.tran 200p 938n
.control
run
wrdata conv.txt v(frame) v(clkts) v(clkcnt) v(p) v(taken) v(arm) v(run) v(cmp) v(valid)
+ v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cell1) v(cell0) v(timeout) v(tflag) v(tlong) v(test)
+ v(xcore.rbus) v(xcore.xarray.c0) v(xcore.xarray.c1) v(xcore.xarray.c2) v(xcore.xarray.c3)
.endc
.end
