convert: frames into all four cells, read back in order, with the review's edge cases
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
* CLKTS rises at 1 + 4k ns. The first four frames (5.7, 2.3, 3.4 and 4.6 ns) each
* come 6 ns or more after ARM rises, so the four cells fill while cell 0 is still
* being read; that margin covers ARM moving by one cycle when TAKEN meets a counter
* edge. The fifth (3.8 ns) comes after cell 0 is freed and armed again, with 25 ns
* of margin for the rundown's length at other corners. Every frame is 300 ps or
* more clear of a falling CLKTS edge.
VFRAME frame_src 0 pwl(0 0
+ 87.3n 0 87.33n {vdd} 97.3n {vdd} 97.33n 0
+ 150.7n 0 150.73n {vdd} 160.7n {vdd} 160.73n 0
+ 213.6n 0 213.63n {vdd} 223.6n {vdd} 223.63n 0
+ 276.4n 0 276.43n {vdd} 286.4n {vdd} 286.43n 0
+ 393.2n 0 393.23n {vdd} 403.2n {vdd} 403.23n 0)

* the run ends 30 ns after the last VALID, which comes at 1005 ns at ss_cold, the slowest corner
.tran 200p 1035n
.control
set xtrtol=2
run
wrdata conv.txt v(frame) v(clkts) v(clkcnt) v(p) v(taken) v(arm) v(run) v(cmp) v(valid)
+ v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cell1) v(cell0) v(timeout) v(tflag) v(tlong) v(test)
+ v(xcore.rbus) v(xcore.xarray.c0) v(xcore.xarray.c1) v(xcore.xarray.c2) v(xcore.xarray.c3)
.endc
.end
