restart: a 16-cycle reset with four charged cells, then the start-up clear and a checked frame
.include benches/harness.inc
* Product build: the reset under test must be followed by the product's 256-cycle clear, and
* the first reset of the deck pays for the same clear because both use one build.
.include benches/hantic_ctrl.spice

* CONTROL LEVELS
* 16 cycles of reset at 870.05 ns, after the fifth frame has been taken and ARM has fallen
VRSTN rst_n 0 pwl(0 0 40n 0 40.05n {vddd} 870n {vddd} 870.05n 0 902n 0 902.05n {vddd})
VHOLD hold 0 0
VHC1 hcell1 0 0
VHC0 hcell0 0 0
VTEST test 0 0

* FRAMES
* 3.7 ns into cell 0 as the reference, read back before the reset. Then 5.7 ns into cells 1,
* 2 and 3, and once cell 0 is free again 5.7 ns into it, so all four cells hold charge at the
* reset (cell 1 is being read). The checked frame is 3.7 ns into cell 0, 8 ns after the first
* ARM that follows the clear. Every frame is 300 ps or more clear of a falling CLKTS edge.
VFRAME frame_src 0 pwl(0 0
+ 597.284n 0 597.314n {vdd} 607.284n {vdd} 607.314n 0
+ 663.284n 0 663.314n {vdd} 673.284n {vdd} 673.314n 0
+ 727.284n 0 727.314n {vdd} 737.284n {vdd} 737.314n 0
+ 791.284n 0 791.314n {vdd} 801.284n {vdd} 801.314n 0
+ 855.284n 0 855.314n {vdd} 865.284n {vdd} 865.314n 0
+ 1461.284n 0 1461.314n {vdd} 1471.284n {vdd} 1471.314n 0)

.tran 200p 1625n
.control
set xtrtol=2
save rst_n xcore.vclr
run
wrdata restart.txt v(frame) v(clkts) v(clkcnt) v(p) v(taken) v(arm) v(run) v(cmp) v(valid)
+ v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cell1) v(cell0) v(timeout) v(tflag) v(tlong) v(test)
+ v(xcore.rbus) v(xcore.xarray.c0) v(xcore.xarray.c1) v(xcore.xarray.c2) v(xcore.xarray.c3)
+ v(rst_n) v(xcore.vclr)
.endc
.end
