repeat: one 3.3 ns interval into cell 0 after a quiet spell, with the other three cells written during its read, and behind a full-scale read of cell 1
.include benches/blocks.inc

* CONTROL
* The logic's shortest times: a cell is cleared for 32 ns after its read, selected 2 ns after
* CLR falls, and takes its frame 33 ns after it is selected (ARM rises 16 cycles after WSEL).
* Reads follow each other with RUN low for 36 ns, and BRST falls 2 ns before RUN rises. Each
* read of cell 0 starts 24 ns after its frame and lasts 120 ns, 6 to 10 ns past the crossing,
* as the logic's stop does.
* 1. Cell 0 takes 3.3 ns at 36 ns and is read from 60 ns.
* 2. Cell 0 takes 3.3 ns at 248 ns and is read from 272 ns. Cells 1 and 2 take 6.1 and 4 ns at
*    296 and 347 ns, during that read, as fast as the logic selects them, and cell 3 is
*    selected during it and takes 4 ns at 396 ns, after its crossing.
* 3. Cell 1 is read from 428 ns for 220 ns, past the slowest corner's full-scale crossing.
*    Cell 0 takes 3.3 ns at 660 ns, during that read, and is read next, from 684 ns.
VP p_src 0 pwl(0 0 36n 0 36.03n {vddd} 39.3n {vddd} 39.33n 0 248n 0 248.03n {vddd} 251.3n {vddd} 251.33n 0
+ 296n 0 296.03n {vddd} 302.1n {vddd} 302.13n 0 347n 0 347.03n {vddd} 351n {vddd} 351.03n 0
+ 396n 0 396.03n {vddd} 400n {vddd} 400.03n 0 660n 0 660.03n {vddd} 663.3n {vddd} 663.33n 0)
VTAKEN taken_src 0 pwl(0 0 36n 0 36.03n {vddd} 47.3n {vddd} 47.33n 0 248n 0 248.03n {vddd} 259.3n {vddd} 259.33n 0
+ 296n 0 296.03n {vddd} 310.1n {vddd} 310.13n 0 347n 0 347.03n {vddd} 359n {vddd} 359.03n 0
+ 396n 0 396.03n {vddd} 408n {vddd} 408.03n 0 660n 0 660.03n {vddd} 671.3n {vddd} 671.33n 0)
VWSEL0 wsel0_src 0 pwl(0 0 3n 0 3.03n {vddd} 47.3n {vddd} 47.33n 0 215n 0 215.03n {vddd} 259.3n {vddd} 259.33n 0
+ 627n 0 627.03n {vddd} 671.3n {vddd} 671.33n 0)
VWSEL1 wsel1_src 0 pwl(0 0 263n 0 263.03n {vddd} 310.1n {vddd} 310.13n 0)
VWSEL2 wsel2_src 0 pwl(0 0 314n 0 314.03n {vddd} 359n {vddd} 359.03n 0)
VWSEL3 wsel3_src 0 pwl(0 0 363n 0 363.03n {vddd} 408n {vddd} 408.03n 0)
VCLR0 clr0_src 0 pwl(0 {vddd} 1n {vddd} 1.03n 0 180n 0 180.03n {vddd} 213n {vddd} 213.03n 0 392n 0 392.03n {vddd}
+ 625n {vddd} 625.03n 0 804n 0 804.03n {vddd})
VCLR1 clr1_src 0 pwl(0 {vddd} 261n {vddd} 261.03n 0 648n 0 648.03n {vddd})
VCLR2 clr2_src 0 pwl(0 {vddd} 312n {vddd} 312.03n 0)
VCLR3 clr3_src 0 pwl(0 {vddd} 361n {vddd} 361.03n 0)
VRSEL0 rsel0_src 0 pwl(0 0 60n 0 60.03n {vddd} 180n {vddd} 180.03n 0 272n 0 272.03n {vddd} 392n {vddd} 392.03n 0
+ 684n 0 684.03n {vddd} 804n {vddd} 804.03n 0)
VRSEL1 rsel1_src 0 pwl(0 0 428n 0 428.03n {vddd} 648n {vddd} 648.03n 0)
VRSEL2 rsel2_src 0 dc 0
VRSEL3 rsel3_src 0 dc 0
VRUN run_src 0 pwl(0 0 60n 0 60.03n {vddd} 180n {vddd} 180.03n 0 272n 0 272.03n {vddd} 392n {vddd} 392.03n 0
+ 428n 0 428.03n {vddd} 648n {vddd} 648.03n 0 684n 0 684.03n {vddd} 804n {vddd} 804.03n 0)
VBRST brst_src 0 pwl(0 {vddd} 58n {vddd} 58.03n 0 180n 0 180.03n {vddd} 270n {vddd} 270.03n 0 392n 0 392.03n {vddd}
+ 426n {vddd} 426.03n 0 648n 0 648.03n {vddd} 682n {vddd} 682.03n 0 804n 0 804.03n {vddd})
XBP p p_src vddd 0 sg13g2_buf_2
XBTAKEN taken taken_src vddd 0 sg13g2_buf_2
XBRUN run run_src vddd 0 sg13g2_buf_2
XBBRST brst brst_src vddd 0 sg13g2_buf_2
XBWSEL0 wsel0 wsel0_src vddd 0 sg13g2_buf_2
XBWSEL1 wsel1 wsel1_src vddd 0 sg13g2_buf_2
XBWSEL2 wsel2 wsel2_src vddd 0 sg13g2_buf_2
XBWSEL3 wsel3 wsel3_src vddd 0 sg13g2_buf_2
XBCLR0 clr0 clr0_src vddd 0 sg13g2_buf_2
XBCLR1 clr1 clr1_src vddd 0 sg13g2_buf_2
XBCLR2 clr2 clr2_src vddd 0 sg13g2_buf_2
XBCLR3 clr3 clr3_src vddd 0 sg13g2_buf_2
XBRSEL0 rsel0 rsel0_src vddd 0 sg13g2_buf_2
XBRSEL1 rsel1 rsel1_src vddd 0 sg13g2_buf_2
XBRSEL2 rsel2 rsel2_src vddd 0 sg13g2_buf_2
XBRSEL3 rsel3 rsel3_src vddd 0 sg13g2_buf_2

.options method=gear reltol=1e-4
.tran 100p 808n 0 1n
.control
save vddd p run cmp xarray.c0 vbnc xisrc.nin y vref
run
let half = v(vddd)/2

* CODES
meas tran p1 when v(p)=half rise=1
meas tran p1e when v(p)=half fall=1
meas tran p2 when v(p)=half rise=2
meas tran p2e when v(p)=half fall=2
meas tran p3 when v(p)=half rise=6
meas tran p3e when v(p)=half fall=6
meas tran r1 when v(run)=half rise=1
meas tran r2 when v(run)=half rise=2
meas tran r3 when v(run)=half rise=4
meas tran x1 when v(cmp)=half fall=1 td=70n
meas tran x2 when v(cmp)=half fall=1 td=282n
meas tran x3 when v(cmp)=half fall=1 td=694n
let code1_lsb = (x1-r1)/2e-9-16*((p1e-p1)*1e9-3.3)
let code2_lsb = (x2-r2)/2e-9-16*((p2e-p2)*1e9-3.3)
let code3_lsb = (x3-r3)/2e-9-16*((p3e-p3)*1e9-3.3)
let high = code1_lsb
let low = code1_lsb
if code2_lsb > high
  let high = code2_lsb
end
if code3_lsb > high
  let high = code3_lsb
end
if code2_lsb < low
  let low = code2_lsb
end
if code3_lsb < low
  let low = code3_lsb
end
let diff_lsb = high-low

* FULL-SCALE READ OF CELL 1
meas tran rfull when v(run)=half rise=3
meas tran xfull when v(cmp)=half fall=1 td=438n
let full_ns = (xfull-rfull)*1e9

* RUNDOWN SLOPE
* cell 0 from 10 to 90 ns into each read, before the earliest crossing
meas tran a1 find v(xarray.c0) at=70n
meas tran b1 find v(xarray.c0) at=150n
meas tran a2 find v(xarray.c0) at=282n
meas tran b2 find v(xarray.c0) at=362n
meas tran a3 find v(xarray.c0) at=694n
meas tran b3 find v(xarray.c0) at=774n
let slope1_mv_ns = (a1-b1)*1e3/80
let slope2_mv_ns = (a2-b2)*1e3/80
let slope3_mv_ns = (a3-b3)*1e3/80

* BIAS 1 NS BEFORE EACH READ
meas tran vbnc1 find v(vbnc) at=59n
meas tran vbnc2 find v(vbnc) at=271n
meas tran vbnc3 find v(vbnc) at=683n
meas tran nin1 find v(xisrc.nin) at=59n
meas tran nin2 find v(xisrc.nin) at=271n
meas tran nin3 find v(xisrc.nin) at=683n
meas tran y1 find v(y) at=59n
meas tran y2 find v(y) at=271n
meas tran y3 find v(y) at=683n
meas tran vref1 find v(vref) at=59n
meas tran vref2 find v(vref) at=271n
meas tran vref3 find v(vref) at=683n
print code1_lsb code2_lsb code3_lsb diff_lsb full_ns slope1_mv_ns slope2_mv_ns slope3_mv_ns
print vbnc1 vbnc2 vbnc3 nin1 nin2 nin3 y1 y2 y3 vref1 vref2 vref3
.endc
.end
