cellcharge: one 4.1 ns interval into each of the four cells, written back to back, then read in order
.include benches/blocks.inc

* CONTROL
* Cell k is cleared until 10 + 60k ns, settles on VRST from 12 + 60k ns and takes P at
* 50 + 60k ns. Reads start at 260 + 200k ns and last 156 ns; BRST clears RBUS between
* them, and each cell is cleared again after its read.
VP p_src 0 pwl(0 0 50n 0 50.03n {vddd} 54.1n {vddd} 54.13n 0 110n 0 110.03n {vddd} 114.1n {vddd} 114.13n 0
+ 170n 0 170.03n {vddd} 174.1n {vddd} 174.13n 0 230n 0 230.03n {vddd} 234.1n {vddd} 234.13n 0)
VTAKEN taken_src 0 pwl(0 0 50n 0 50.03n {vddd} 62.1n {vddd} 62.13n 0 110n 0 110.03n {vddd} 122.1n {vddd} 122.13n 0
+ 170n 0 170.03n {vddd} 182.1n {vddd} 182.13n 0 230n 0 230.03n {vddd} 242.1n {vddd} 242.13n 0)
VWSEL0 wsel0_src 0 pulse(0 {vddd} 12n 30p 30p 48.1n 10u)
VWSEL1 wsel1_src 0 pulse(0 {vddd} 72n 30p 30p 48.1n 10u)
VWSEL2 wsel2_src 0 pulse(0 {vddd} 132n 30p 30p 48.1n 10u)
VWSEL3 wsel3_src 0 pulse(0 {vddd} 192n 30p 30p 48.1n 10u)
VCLR0 clr0_src 0 pwl(0 {vddd} 10n {vddd} 10.03n 0 418n 0 418.03n {vddd})
VCLR1 clr1_src 0 pwl(0 {vddd} 70n {vddd} 70.03n 0 618n 0 618.03n {vddd})
VCLR2 clr2_src 0 pwl(0 {vddd} 130n {vddd} 130.03n 0 818n 0 818.03n {vddd})
VCLR3 clr3_src 0 pwl(0 {vddd} 190n {vddd} 190.03n 0 1018n 0 1018.03n {vddd})
VRSEL0 rsel0_src 0 pulse(0 {vddd} 260n 30p 30p 156n 10u)
VRSEL1 rsel1_src 0 pulse(0 {vddd} 460n 30p 30p 156n 10u)
VRSEL2 rsel2_src 0 pulse(0 {vddd} 660n 30p 30p 156n 10u)
VRSEL3 rsel3_src 0 pulse(0 {vddd} 860n 30p 30p 156n 10u)
VRUN run_src 0 pulse(0 {vddd} 260n 30p 30p 156n 200n)
VBRST brst_src 0 pulse({vddd} 0 258n 30p 30p 159n 200n)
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
.tran 100p 1020n 0 1n
.control
save vddd p run cmp x rbus xarray.c0 xarray.c1 xarray.c2 xarray.c3 vrst vref vbnc xisrc.nin
run
let half = v(vddd)/2

* CODES
meas tran p0 when v(p)=half rise=1
meas tran p0e when v(p)=half fall=1
meas tran p1 when v(p)=half rise=2
meas tran p1e when v(p)=half fall=2
meas tran p2 when v(p)=half rise=3
meas tran p2e when v(p)=half fall=3
meas tran p3 when v(p)=half rise=4
meas tran p3e when v(p)=half fall=4
meas tran r0 when v(run)=half rise=1
meas tran r1 when v(run)=half rise=2
meas tran r2 when v(run)=half rise=3
meas tran r3 when v(run)=half rise=4
meas tran x0 when v(cmp)=half fall=1 td=270n
meas tran x1 when v(cmp)=half fall=1 td=470n
meas tran x2 when v(cmp)=half fall=1 td=670n
meas tran x3 when v(cmp)=half fall=1 td=870n
* each code is taken back to 4.1 ns at the nominal 16 codes/ns before the cells are compared
let cell0_code = (x0-r0)/2e-9-16*((p0e-p0)*1e9-4.1)
let cell1_code = (x1-r1)/2e-9-16*((p1e-p1)*1e9-4.1)
let cell2_code = (x2-r2)/2e-9-16*((p2e-p2)*1e9-4.1)
let cell3_code = (x3-r3)/2e-9-16*((p3e-p3)*1e9-4.1)
let high = cell0_code
let low = cell0_code
if cell1_code > high
  let high = cell1_code
end
if cell2_code > high
  let high = cell2_code
end
if cell3_code > high
  let high = cell3_code
end
if cell1_code < low
  let low = cell1_code
end
if cell2_code < low
  let low = cell2_code
end
if cell3_code < low
  let low = cell3_code
end
let spread_lsb = high-low

* DROOP
* Each cell's change from the end of its write to its read, in codes of 2.08 mV.
meas tran w0 find v(xarray.c0) at=60n
meas tran s0 find v(xarray.c0) at=259n
meas tran w3 find v(xarray.c3) at=240n
meas tran s3 find v(xarray.c3) at=859n
let droop0_lsb = (w0-s0)/2.08e-3
let droop3_lsb = (w3-s3)/2.08e-3

* READ LINES
* Each rundown's slope over 20 to 100 ns of its read, and VBNC, NIN and VREF 1 ns before it starts.
meas tran a0 find v(xarray.c0) at=280n
meas tran b0 find v(xarray.c0) at=360n
meas tran a1 find v(xarray.c1) at=480n
meas tran b1 find v(xarray.c1) at=560n
meas tran a2 find v(xarray.c2) at=680n
meas tran b2 find v(xarray.c2) at=760n
meas tran a3 find v(xarray.c3) at=880n
meas tran b3 find v(xarray.c3) at=960n
let slope0_mv_ns = (a0-b0)/80e-3
let slope1_mv_ns = (a1-b1)/80e-3
let slope2_mv_ns = (a2-b2)/80e-3
let slope3_mv_ns = (a3-b3)/80e-3
meas tran vbnc0_v find v(vbnc) at=259n
meas tran vbnc1_v find v(vbnc) at=459n
meas tran vbnc2_v find v(vbnc) at=659n
meas tran vbnc3_v find v(vbnc) at=859n
meas tran nin0_v find v(xisrc.nin) at=259n
meas tran nin1_v find v(xisrc.nin) at=459n
meas tran nin2_v find v(xisrc.nin) at=659n
meas tran nin3_v find v(xisrc.nin) at=859n
meas tran vref0_v find v(vref) at=259n
meas tran vref1_v find v(vref) at=459n
meas tran vref2_v find v(vref) at=659n
meas tran vref3_v find v(vref) at=859n
print cell0_code cell1_code cell2_code cell3_code spread_lsb droop0_lsb droop3_lsb
print slope0_mv_ns slope1_mv_ns slope2_mv_ns slope3_mv_ns
.endc
.end
