model cells: write and rundown slopes, write, read and hold of each cell, current source, bias, array and comparator alone

* SUPPLIES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* REFERENCE CURRENT
* Norton source of 10 MOhm and 2 pF from its own supply
VIREF iref_supply 0 {vdd}
IIREF iref_supply iref 10u
RIREF iref 0 10Meg
CIREF iref 0 2p

* BLOCKS
XBIAS vdda 0 iref vbp vbpc vbnc vbcmp vref vrst vclr vrd hantic_bias
XISRC vdda 0 vbp vbpc vbnc p x y vgw hantic_isrc
XARRAY vdda 0 x y vgw vbnc vrst vclr vrd rbus p taken run brst
+ wsel3 wsel2 wsel1 wsel0 clr3 clr2 clr1 clr0 rsel3 rsel2 rsel1 rsel0 hantic_array
XCMP vdda 0 vbcmp rbus vref cmp hantic_cmp
XCMPLOAD cmp_logic cmp vddd 0 sg13g2_buf_1

* CONTROL
* Cell k is cleared until 10 + 50k ns, settles on VRST from 12 + 50k ns and takes P at
* 46 + 50k ns: 6.5 ns into cell 0, whose write and full rundown give both slopes, and 4 ns
* into the others. Cell 0 is read from 212 ns to 440 ns. Cells 1 to 3 are then read for
* 30 ns each, 34 ns apart as after a 16-cycle clear, which is enough for their read steps.
* Cell 0 takes a second write of 2.5 ns at 510 ns, during cell 1's read, and is read last.
* Its two levels give the share of the cell's swing that reaches RBUS, since RBUS and the
* comparator's input add about 7% to the cell's capacitance during a read.
VP p_src 0 pwl(0 0 46n 0 46.03n {vddd} 52.5n {vddd} 52.53n 0 96n 0 96.03n {vddd} 100n {vddd} 100.03n 0
+ 146n 0 146.03n {vddd} 150n {vddd} 150.03n 0 196n 0 196.03n {vddd} 200n {vddd} 200.03n 0
+ 510n 0 510.03n {vddd} 512.5n {vddd} 512.53n 0)
VTAKEN taken_src 0 pwl(0 0 46n 0 46.03n {vddd} 58n {vddd} 58.03n 0 96n 0 96.03n {vddd} 108n {vddd} 108.03n 0
+ 146n 0 146.03n {vddd} 158n {vddd} 158.03n 0 196n 0 196.03n {vddd} 208n {vddd} 208.03n 0
+ 510n 0 510.03n {vddd} 522n {vddd} 522.03n 0)
VWSEL0 wsel0_src 0 pwl(0 0 12n 0 12.03n {vddd} 56n {vddd} 56.03n 0 476n 0 476.03n {vddd} 520n {vddd} 520.03n 0)
VWSEL1 wsel1_src 0 pulse(0 {vddd} 62n 30p 30p 44n 10u)
VWSEL2 wsel2_src 0 pulse(0 {vddd} 112n 30p 30p 44n 10u)
VWSEL3 wsel3_src 0 pulse(0 {vddd} 162n 30p 30p 44n 10u)
VCLR0 clr0_src 0 pwl(0 {vddd} 10n {vddd} 10.03n 0 441n 0 441.03n {vddd} 474n {vddd} 474.03n 0
+ 697n 0 697.03n {vddd})
VCLR1 clr1_src 0 pwl(0 {vddd} 60n {vddd} 60.03n 0 505n 0 505.03n {vddd})
VCLR2 clr2_src 0 pwl(0 {vddd} 110n {vddd} 110.03n 0 569n 0 569.03n {vddd})
VCLR3 clr3_src 0 pwl(0 {vddd} 160n {vddd} 160.03n 0 633n 0 633.03n {vddd})
VRSEL0 rsel0_src 0 pwl(0 0 212n 0 212.03n {vddd} 440n {vddd} 440.03n 0 666n 0 666.03n {vddd} 696n {vddd} 696.03n 0)
VRSEL1 rsel1_src 0 pulse(0 {vddd} 474n 30p 30p 30n 10u)
VRSEL2 rsel2_src 0 pulse(0 {vddd} 538n 30p 30p 30n 10u)
VRSEL3 rsel3_src 0 pulse(0 {vddd} 602n 30p 30p 30n 10u)
VRUN run_src 0 pwl(0 0 212n 0 212.03n {vddd} 440n {vddd} 440.03n 0 474n 0 474.03n {vddd} 504n {vddd} 504.03n 0
+ 538n 0 538.03n {vddd} 568n {vddd} 568.03n 0 602n 0 602.03n {vddd} 632n {vddd} 632.03n 0
+ 666n 0 666.03n {vddd} 696n {vddd} 696.03n 0)
VBRST brst_src 0 pwl(0 {vddd} 210n {vddd} 210.03n 0 440n 0 440.03n {vddd} 472n {vddd} 472.03n 0
+ 504n 0 504.03n {vddd} 536n {vddd} 536.03n 0 568n 0 568.03n {vddd} 600n {vddd} 600.03n 0 632n 0 632.03n {vddd}
+ 664n {vddd} 664.03n 0 696n 0 696.03n {vddd})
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
.tran 100p 700n
.control
save p run cmp rbus vref vrst vclr xarray.c0 xarray.c1 xarray.c2 xarray.c3
run
wrdata cells.txt v(p) v(run) v(cmp) v(rbus) v(vref) v(vrst) v(vclr)
+ v(xarray.c0) v(xarray.c1) v(xarray.c2) v(xarray.c3)
.endc
.end
