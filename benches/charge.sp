charge: cell 0 written for three intervals and run down, current source, bias, array and comparator alone
.include benches/blocks.inc

* CONTROL
* Each conversion: CLR0 low, WSEL0 settles cell 0 on VRST, P for 2.2, 4.0 and 5.8 ns with
* TAKEN beside it, then BRST low, RSEL0 and RUN for 32 T + 25 ns, then CLR0 for 40 ns.
* Every control line passes a kit buffer, so the blocks see real edges and loads.
VP p_src 0 pwl(0 0 50n 0 50.03n {vddd} 52.2n {vddd} 52.23n 0 249.4n 0 249.43n {vddd} 253.4n {vddd} 253.43n 0
+ 506.4n 0 506.43n {vddd} 512.2n {vddd} 512.23n 0)
VTAKEN taken_src 0 pwl(0 0 50n 0 50.03n {vddd} 60.2n {vddd} 60.23n 0 249.4n 0 249.43n {vddd} 261.4n {vddd} 261.43n 0
+ 506.4n 0 506.43n {vddd} 520.2n {vddd} 520.23n 0)
VWSEL0 wsel0_src 0 pwl(0 0 12n 0 12.03n {vddd} 58.2n {vddd} 58.23n 0 211.4n 0 211.43n {vddd} 259.4n {vddd} 259.43n 0
+ 468.4n 0 468.43n {vddd} 518.2n {vddd} 518.23n 0)
VCLR0 clr0_src 0 pwl(0 {vddd} 10n {vddd} 10.03n 0 167.4n 0 167.43n {vddd} 207.4n {vddd} 207.43n 0
+ 424.4n 0 424.43n {vddd} 464.4n {vddd} 464.43n 0 739n 0 739.03n {vddd})
VBRST brst_src 0 pwl(0 {vddd} 68n {vddd} 68.03n 0 166.4n 0 166.43n {vddd} 267.4n {vddd} 267.43n 0
+ 423.4n 0 423.43n {vddd} 524.4n {vddd} 524.43n 0 738n 0 738.03n {vddd})
VRSEL0 rsel0_src 0 pwl(0 0 70n 0 70.03n {vddd} 165.4n {vddd} 165.43n 0 269.4n 0 269.43n {vddd} 422.4n {vddd} 422.43n 0
+ 526.4n 0 526.43n {vddd} 737n {vddd} 737.03n 0)
VRUN run_src 0 pwl(0 0 70n 0 70.03n {vddd} 165.4n {vddd} 165.43n 0 269.4n 0 269.43n {vddd} 422.4n {vddd} 422.43n 0
+ 526.4n 0 526.43n {vddd} 737n {vddd} 737.03n 0)
VIDLE idle 0 0
VBUSY busy 0 {vddd}
XBP p p_src vddd 0 sg13g2_buf_2
XBTAKEN taken taken_src vddd 0 sg13g2_buf_2
XBWSEL0 wsel0 wsel0_src vddd 0 sg13g2_buf_2
XBCLR0 clr0 clr0_src vddd 0 sg13g2_buf_2
XBBRST brst brst_src vddd 0 sg13g2_buf_2
XBRSEL0 rsel0 rsel0_src vddd 0 sg13g2_buf_2
XBRUN run run_src vddd 0 sg13g2_buf_2
XBWSEL1 wsel1 idle vddd 0 sg13g2_buf_2
XBWSEL2 wsel2 idle vddd 0 sg13g2_buf_2
XBWSEL3 wsel3 idle vddd 0 sg13g2_buf_2
XBRSEL1 rsel1 idle vddd 0 sg13g2_buf_2
XBRSEL2 rsel2 idle vddd 0 sg13g2_buf_2
XBRSEL3 rsel3 idle vddd 0 sg13g2_buf_2
XBCLR1 clr1 busy vddd 0 sg13g2_buf_2
XBCLR2 clr2 busy vddd 0 sg13g2_buf_2
XBCLR3 clr3 busy vddd 0 sg13g2_buf_2

.options method=gear reltol=1e-4
* steps of up to 1 ns on the ramps: a 100 ps cap took 2 to 3 times as long and moved no code by 0.05 LSB
.tran 100p 760n 0 1n
.control
save vddd p run cmp x y vgw rbus vref vrst vbpc vbp xisrc.u33 xarray.c0
run
let half = v(vddd)/2
let hold = v(x)-v(xisrc.u33)

* RUNDOWNS
meas tran p1 when v(p)=half rise=1
meas tran p1e when v(p)=half fall=1
meas tran p2 when v(p)=half rise=2
meas tran p2e when v(p)=half fall=2
meas tran p3 when v(p)=half rise=3
meas tran p3e when v(p)=half fall=3
meas tran r1 when v(run)=half rise=1
meas tran r2 when v(run)=half rise=2
meas tran r3 when v(run)=half rise=3
meas tran c1 when v(cmp)=half fall=1 td=80n
meas tran c2 when v(cmp)=half fall=1 td=280n
meas tran c3 when v(cmp)=half fall=1 td=537n
let w1 = (p1e-p1)*1e9
let w2 = (p2e-p2)*1e9
let w3 = (p3e-p3)*1e9
let code1 = (c1-r1)/2e-9
let code2 = (c2-r2)/2e-9
let code3 = (c3-r3)/2e-9
let mw = (w1+w2+w3)/3
let mc = (code1+code2+code3)/3
let slope = ((w1-mw)*(code1-mc)+(w2-mw)*(code2-mc)+(w3-mw)*(code3-mc))/((w1-mw)^2+(w2-mw)^2+(w3-mw)^2)
let lsb_ps = 1000/slope
let pedestal_codes = mc-slope*mw
let bend_lsb = code2-(code1+code3)/2-slope*(w2-(w1+w3)/2)

* X AGAINST UNIT 33
meas tran hold_rest avg hold from=40n to=49n
meas tran hold_max max hold from=506.6n to=512n
meas tran hold_min min hold from=506.6n to=512n
meas tran hold_end find hold at=512n
meas tran swing find v(xarray.c0) at=515n
meas tran vrst_v find v(vrst) at=505n
let hold_rest_mv = hold_rest*1e3
let hold_max_mv = hold_max*1e3
let hold_min_mv = hold_min*1e3
let hold_end_mv = hold_end*1e3
let swing_mv = (swing-vrst_v)*1e3
print w1 w2 w3 code1 code2 code3 lsb_ps pedestal_codes bend_lsb
print hold_rest_mv hold_max_mv hold_min_mv hold_end_mv swing_mv
.endc
.end
