sweep: held cell, nine external intervals from 2.15 to 5.85 ns
.include benches/harness.inc
.include benches/hantic_ctrl_short.spice

* CONTROL LEVELS
* Short start (8 ns reset, bench build of the logic): every event comes 512 ns before the product sequence
VRSTN rst_n 0 pwl(0 0 8n 0 8.05n {vddd})
VHOLD hold 0 {vddd}
VHC1 hcell1 0 0
VHC0 hcell0 0 0
VTEST test 0 0

* FRAMES
* 2.15 + 0.4625 k ns, each ended by a CLKTS rise at 1 + 4m ns and coming 11.6 ns or more after
* the ARM that follows the previous read
VFRAME frame_src 0 pwl(0 0
+ 90.85n 0 90.88n {vdd} 100.85n {vdd} 100.88n 0
+ 274.3875n 0 274.4175n {vdd} 284.3875n {vdd} 284.4175n 0
+ 473.925n 0 473.955n {vdd} 483.925n {vdd} 483.955n 0
+ 689.4625n 0 689.4925n {vdd} 699.4625n {vdd} 699.4925n 0
+ 917n 0 917.03n {vdd} 927n {vdd} 927.03n 0
+ 1160.5375n 0 1160.5675n {vdd} 1170.5375n {vdd} 1170.5675n 0
+ 1420.075n 0 1420.105n {vdd} 1430.075n {vdd} 1430.105n 0
+ 1695.6125n 0 1695.6425n {vdd} 1705.6125n {vdd} 1705.6425n 0
+ 1983.15n 0 1983.18n {vdd} 1993.15n {vdd} 1993.18n 0)

.tran 200p 2220n
.control
set xtrtol=2
run
wrdata conv.txt v(frame) v(clkts) v(clkcnt) v(p) v(taken) v(arm) v(run) v(cmp) v(valid)
+ v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cell1) v(cell0) v(timeout) v(tflag) v(tlong) v(test)
+ v(xcore.rbus) v(xcore.xarray.c0) v(xcore.xarray.c1) v(xcore.xarray.c2) v(xcore.xarray.c3)
.endc
.end
