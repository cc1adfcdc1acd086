* The including deck drives frame_src, rst_n, hold, hcell1, hcell0 and test, and includes one build of the
* control logic: benches/hantic_ctrl.spice (product start) or benches/hantic_ctrl_short.spice.

.include cells/hantic_core.spice
.include benches/hantic_logic.spice
.include sg13g2_stdcell.spice

* SUPPLIES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* REFERENCE CURRENT
* Norton source of 10 MOhm and 2 pF from its own supply, so VDDA's current leaves it out
VIREF iref_supply 0 {vdd}
IIREF iref_supply iref 10u
RIREF iref 0 10Meg
CIREF iref 0 2p

* CLOCKS
* 250 MHz and 500 MHz with rising edges together, 30 ps edges through 100 Ohm
VCLKTS clkts_src 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
RCLKTS clkts_src clkts 100
VCLKCNT clkcnt_src 0 pulse(0 {vdd} 1n 30p 30p 0.97n 2n)
RCLKCNT clkcnt_src clkcnt 100
RFRAME frame_src frame 100

* CONVERTER
XCORE vdda 0 iref frame clkts clkcnt wrst arm tmode tstart tstop
+ run brst wsel3 wsel2 wsel1 wsel0 clr3 clr2 clr1 clr0 rsel3 rsel2 rsel1 rsel0
+ p taken cmp hantic_core
XLOGIC vddd 0 clkcnt rst_n hold hcell1 hcell0 test cmp p taken frame
+ wrst arm tmode tstart tstop run brst wsel3 wsel2 wsel1 wsel0 clr3 clr2 clr1 clr0
+ rsel3 rsel2 rsel1 rsel0 valid code8 code7 code6 code5 code4 code3 code2 code1 code0
+ cell1 cell0 timeout tflag tlong stop hantic_logic

* SAVED NODES
* what every deck writes out; a deck saves its own extras ahead of its run
.save v(frame) v(clkts) v(clkcnt) v(p) v(taken) v(arm) v(run) v(cmp) v(valid) v(code8) v(code7)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cell1) v(cell0) v(timeout)
+ v(tflag) v(tlong) v(test) v(xcore.rbus) v(xcore.xarray.c0) v(xcore.xarray.c1) v(xcore.xarray.c2)
+ v(xcore.xarray.c3)

* gear at the default reltol; reltol=1e-4 doubled the run time. KLU took 10% off a run against
* Sparse 1.3. The d_cosim model forces trtol to 1, so every deck sets xtrtol=2 ahead of its run
* and only the nodes it reads are saved; the README's Speed section gives the check of both.
.options method=gear reltol=1e-3 klu
