races: frames across ARM's rise and on both sides of the width generator's decision point
.include benches/harness.inc
.include benches/hantic_ctrl_short.spice

* CONTROL LEVELS
* Short start (8 ns reset, bench build of the logic): the first ARM rises at 79.2 ns
VRSTN rst_n 0 pwl(0 0 8n 0 8.05n {vddd})
VHOLD hold 0 0
VHC1 hcell1 0 0
VHC0 hcell0 0 0
VTEST test 0 0

* LOST COUNTER
* The wrapper's LOST bits stay digital inside hantic_logic, so they are bridged out here.
ALOST [xlogic.d_lost7 xlogic.d_lost6 xlogic.d_lost5 xlogic.d_lost4 xlogic.d_lost3 xlogic.d_lost2
+ xlogic.d_lost1 xlogic.d_lost0] [lost7 lost6 lost5 lost4 lost3 lost2 lost1 lost0] lost_out
.model lost_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=20p t_fall=20p

* FRAMES
* ARM rises 0.22 ns after a counter edge, 54 ns after the first counter edge that sees TAKEN,
* and the race frames are placed on the ARM edges that this gives.
* Race at -1 ns (refused while FRAME is high), clean 2.8 ns frame once FRAME is low
* Race at 0 ns, clean 2.8 ns frame 65 ns later, after a possible discard and the next ARM
* Races at +0.5, +1 and +3 ns, each on its own ARM edge
* Decision point: the falling CLKTS edge crosses mid-supply near 3.016 + 4k ns, and D is 72 ps
* at tt (meta), so it lies near 2.944 + 4k ns. The frames cross 48 ps before it (2.12 ns,
* ended by the next rising edge) and 42 ps after it (6.03 ns, ended one period later).
VFRAME frame_src 0 pwl(0 0
+ 78.204n 0 78.234n {vdd} 88.204n {vdd} 88.234n 0
+ 94.184n 0 94.214n {vdd} 104.184n {vdd} 104.214n 0
+ 149.204n 0 149.234n {vdd} 159.204n {vdd} 159.234n 0
+ 214.184n 0 214.214n {vdd} 224.184n {vdd} 224.214n 0
+ 269.704n 0 269.734n {vdd} 279.704n {vdd} 279.734n 0
+ 326.204n 0 326.234n {vdd} 336.204n {vdd} 336.234n 0
+ 384.204n 0 384.234n {vdd} 394.204n {vdd} 394.234n 0
+ 446.880n 0 446.910n {vdd} 456.880n {vdd} 456.910n 0
+ 510.970n 0 511.000n {vdd} 520.970n {vdd} 521.000n 0)

.tran 200p 1040n
.control
set xtrtol=2
save stop lost7 lost6 lost5 lost4 lost3 lost2 lost1 lost0
run
wrdata races.txt v(frame) v(clkts) v(clkcnt) v(p) v(taken) v(arm) v(run) v(cmp) v(valid)
+ v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cell1) v(cell0) v(timeout) v(tflag) v(tlong) v(test)
+ v(xcore.rbus) v(xcore.xarray.c0) v(xcore.xarray.c1) v(xcore.xarray.c2) v(xcore.xarray.c3)
+ v(stop) v(lost7) v(lost6) v(lost5) v(lost4) v(lost3) v(lost2) v(lost1) v(lost0)
.endc
.end
