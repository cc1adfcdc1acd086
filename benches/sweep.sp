sweep: held cell, nine external intervals from 2.15 to 5.85 ns
.include benches/harness.inc

* CONTROL LEVELS
VRSTN rst_n 0 pwl(0 0 40n 0 40.05n {vddd})
VHOLD hold 0 {vddd}
VHC1 hcell1 0 0
VHC0 hcell0 0 0
VTEST test 0 0

* FRAMES
* 2.15 + 0.4625 k ns, each ended by a CLKTS rise at 1 + 4m ns
VFRAME frame_src 0 pwl(0 0
+ 606.85n 0 606.88n {vdd} 616.85n {vdd} 616.88n 0
+ 858.3875n 0 858.4175n {vdd} 868.3875n {vdd} 868.4175n 0
+ 1121.925n 0 1121.955n {vdd} 1131.925n {vdd} 1131.955n 0
+ 1401.4625n 0 1401.4925n {vdd} 1411.4625n {vdd} 1411.4925n 0
+ 1697n 0 1697.03n {vdd} 1707n {vdd} 1707.03n 0
+ 2004.5375n 0 2004.5675n {vdd} 2014.5375n {vdd} 2014.5675n 0
+ 2328.075n 0 2328.105n {vdd} 2338.075n {vdd} 2338.105n 0
+ 2667.6125n 0 2667.6425n {vdd} 2677.6125n {vdd} 2677.6425n 0
+ 3023.15n 0 3023.18n {vdd} 3033.15n {vdd} 3033.18n 0)

.tran 200p 3350n
.control
run
wrdata conv.txt v(frame) v(clkts) v(clkcnt) v(p) v(taken) v(arm) v(run) v(cmp) v(valid)
+ v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cell1) v(cell0) v(timeout) v(tflag) v(tlong) v(test)
+ v(xcore.rbus) v(xcore.xarray.c0) v(xcore.xarray.c1) v(xcore.xarray.c2) v(xcore.xarray.c3)
.endc
.end
