timeout: a held cell timed out with its comparator forced high, cleared, then converting again
.include benches/harness.inc
.include benches/hantic_ctrl_short.spice

* CONTROL LEVELS
* Short start (8 ns reset, bench build of the logic). Cell 0 is held, so the timed-out cell is the
* one that takes the checked frame once its 64-cycle clear and its 16-cycle settle are over.
VRSTN rst_n 0 pwl(0 0 8n 0 8.05n {vddd})
VHOLD hold 0 {vddd}
VHC1 hcell1 0 0
VHC0 hcell0 0 0
VTEST test 0 0

* FRAMES
* Three frames of 2.2 ns, each ended by the CLKTS rise at 93, 285 and 745 ns and each 11.6 ns or
* more after its ARM at every corner (ARM comes 8 ns later at ss_cold than at tt). The first is
* the reference, the second is timed out, the third is checked against the first. A timed-out
* read is cleared for 64 cycles instead of 16, so the third ARM comes 164 ns after VALID.
VFRAME frame_src 0 pwl(0 0
+ 90.8n 0 90.83n {vdd} 100.8n {vdd} 100.83n 0
+ 282.8n 0 282.83n {vdd} 292.8n {vdd} 292.83n 0
+ 742.8n 0 742.83n {vdd} 752.8n {vdd} 752.83n 0)

* FORCED TIMEOUT
* CMP is held high from 330 to 580 ns, as a comparator that never trips would hold it. RUN
* starts near 299 ns at tt and 307 ns at ss_cold, the comparator would trip about 83 ns later,
* and the run ends at count 127 near 555 ns at tt and 563 ns at ss_cold. Meanwhile the sink
* pulls the cell well below its start level, towards the case of the design review's fault
* "one VRST serves the armed cell and the cells being cleared". The source pulls CMP towards
* the supply through 200 Ohm, against 0.2 mA at most from the comparator's output.
VFORCE force 0 pwl(0 0 330n 0 330.1n 1 580n 1 580.1n 0)
BFORCE 0 cmp i = v(force) * ({vdd} - v(cmp)) / 200

* the third VALID comes near 847 ns at tt and 855 ns at ss_cold
.tran 200p 885n
.control
set xtrtol=2
save xcore.vclr xcore.vrst
run
wrdata conv.txt v(frame) v(clkts) v(clkcnt) v(p) v(taken) v(arm) v(run) v(cmp) v(valid)
+ v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cell1) v(cell0) v(timeout) v(tflag) v(tlong) v(test)
+ v(xcore.rbus) v(xcore.xarray.c0) v(xcore.xarray.c1) v(xcore.xarray.c2) v(xcore.xarray.c3)
+ v(xcore.vclr) v(xcore.vrst)
.endc
.end
