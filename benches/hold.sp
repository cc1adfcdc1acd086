hold: four full-scale intervals written back to back, cell 3 read behind three full-scale rundowns
.include benches/blocks.inc

* CONTROL
* Cells 0 to 3 take 6 ns each at 50 + 60k ns. Reads start at 260 + 220k ns and last 215 ns,
* so cell 3 waits 646 ns behind three full-scale rundowns, as with four frames in a burst.
VP p_src 0 pwl(0 0 50n 0 50.03n {vddd} 56n {vddd} 56.03n 0 110n 0 110.03n {vddd} 116n {vddd} 116.03n 0
+ 170n 0 170.03n {vddd} 176n {vddd} 176.03n 0 230n 0 230.03n {vddd} 236n {vddd} 236.03n 0)
VTAKEN taken_src 0 pwl(0 0 50n 0 50.03n {vddd} 64n {vddd} 64.03n 0 110n 0 110.03n {vddd} 124n {vddd} 124.03n 0
+ 170n 0 170.03n {vddd} 184n {vddd} 184.03n 0 230n 0 230.03n {vddd} 244n {vddd} 244.03n 0)
VWSEL0 wsel0_src 0 pulse(0 {vddd} 12n 30p 30p 50n 10u)
VWSEL1 wsel1_src 0 pulse(0 {vddd} 72n 30p 30p 50n 10u)
VWSEL2 wsel2_src 0 pulse(0 {vddd} 132n 30p 30p 50n 10u)
VWSEL3 wsel3_src 0 pulse(0 {vddd} 192n 30p 30p 50n 10u)
VCLR0 clr0_src 0 pwl(0 {vddd} 10n {vddd} 10.03n 0 478n 0 478.03n {vddd})
VCLR1 clr1_src 0 pwl(0 {vddd} 70n {vddd} 70.03n 0 698n 0 698.03n {vddd})
VCLR2 clr2_src 0 pwl(0 {vddd} 130n {vddd} 130.03n 0 918n 0 918.03n {vddd})
VCLR3 clr3_src 0 pwl(0 {vddd} 190n {vddd} 190.03n 0 1138n 0 1138.03n {vddd})
VRSEL0 rsel0_src 0 pulse(0 {vddd} 260n 30p 30p 215n 10u)
VRSEL1 rsel1_src 0 pulse(0 {vddd} 480n 30p 30p 215n 10u)
VRSEL2 rsel2_src 0 pulse(0 {vddd} 700n 30p 30p 215n 10u)
VRSEL3 rsel3_src 0 pulse(0 {vddd} 920n 30p 30p 215n 10u)
VRUN run_src 0 pulse(0 {vddd} 260n 30p 30p 215n 220n)
VBRST brst_src 0 pulse({vddd} 0 258n 30p 30p 218n 220n)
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
* steps of up to 1 ns on the ramps: a 100 ps cap took 2 to 3 times as long and moved no code by 0.05 LSB
.tran 100p 1140n 0 1n
.control
save vddd p run rsel3 cmp rbus xarray.c3
run
let half = v(vddd)/2

* DROOP OF CELL 3
* from the end of its write to its read, in codes of this run's own rundown slope
meas tran p3e when v(p)=half fall=4
meas tran s3 when v(rsel3)=half rise=1
meas tran v_written find v(xarray.c3) at=240n
meas tran v_read find v(xarray.c3) at=919n
meas tran r1 find v(rbus) at=960n
meas tran r2 find v(rbus) at=1040n
let slope_mv_ns = (r1-r2)*1e3/80
let wait_ns = (s3-p3e)*1e9
let droop_mv = (v_written-v_read)*1e3
let droop_lsb = droop_mv/(slope_mv_ns*2)
print wait_ns slope_mv_ns droop_mv droop_lsb
.endc
.end
