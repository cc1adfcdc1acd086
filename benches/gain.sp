gain: held cell, three external intervals, then the test-mode pair
.include benches/harness.inc
.include benches/hantic_ctrl_short.spice

* CONTROL LEVELS
* Short start (8 ns reset, bench build of the logic): every event comes 512 ns before the product sequence
VRSTN rst_n 0 pwl(0 0 8n 0 8.05n {vddd})
VHOLD hold 0 {vddd}
VHC1 hcell1 0 0
VHC0 hcell0 0 0
* TEST rises while the third frame runs down, so the test pair follows its read without an abort
VTEST test 0 pwl(0 0 565n 0 565.05n {vddd})

* FRAMES
* 2.2, 4.0 and 5.8 ns, each ended by the CLKTS rise at 93, 289 and 541 ns. Each frame comes 11.6 ns or
* more after the ARM that follows the previous read at every corner (ARM comes 8 ns later at
* ss_cold than at tt), and the run ends 33 ns after the last VALID, at 1237 ns at ss_cold.
VFRAME frame_src 0 pwl(0 0
+ 90.8n 0 90.83n {vdd} 100.8n {vdd} 100.83n 0
+ 285n 0 285.03n {vdd} 295n {vdd} 295.03n 0
+ 535.2n 0 535.23n {vdd} 545.2n {vdd} 545.23n 0)

.tran 200p 1270n
.control
set xtrtol=2
run
wrdata conv.txt v(frame) v(clkts) v(clkcnt) v(p) v(taken) v(arm) v(run) v(cmp) v(valid)
+ v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cell1) v(cell0) v(timeout) v(tflag) v(tlong) v(test)
+ v(xcore.rbus) v(xcore.xarray.c0) v(xcore.xarray.c1) v(xcore.xarray.c2) v(xcore.xarray.c3)
.endc
.end
