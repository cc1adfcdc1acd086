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
* 2.15 + 0.4625 k ns, each ended by a CLKTS rise at 1 + 4m ns
VFRAME frame_src 0 pwl(0 0
+ 94.85n 0 94.88n {vdd} 104.85n {vdd} 104.88n 0
+ 346.3875n 0 346.4175n {vdd} 356.3875n {vdd} 356.4175n 0
+ 609.925n 0 609.955n {vdd} 619.925n {vdd} 619.955n 0
+ 889.4625n 0 889.4925n {vdd} 899.4625n {vdd} 899.4925n 0
+ 1185n 0 1185.03n {vdd} 1195n {vdd} 1195.03n 0
+ 1492.5375n 0 1492.5675n {vdd} 1502.5375n {vdd} 1502.5675n 0
+ 1816.075n 0 1816.105n {vdd} 1826.075n {vdd} 1826.105n 0
+ 2155.6125n 0 2155.6425n {vdd} 2165.6125n {vdd} 2165.6425n 0
+ 2511.15n 0 2511.18n {vdd} 2521.15n {vdd} 2521.18n 0)

.tran 200p 2838n
.control
run
wrdata conv.txt v(frame) v(clkts) v(clkcnt) v(p) v(taken) v(arm) v(run) v(cmp) v(valid)
+ v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cell1) v(cell0) v(timeout) v(tflag) v(tlong) v(test)
+ v(xcore.rbus) v(xcore.xarray.c0) v(xcore.xarray.c1) v(xcore.xarray.c2) v(xcore.xarray.c3)
.endc
.end
