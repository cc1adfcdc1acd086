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
* Cell k is cleared until 10 + 50k ns and settles on VRST from 12 + 50k ns. P and TAKEN come
* from the width generator, as in the converter, whose TAKEN follows P by a gate and whose P
* edges are sharper than a kit buffer's; with a buffer on each the cells of 86ea8d4 wrote 2.5 mV more
* in the sweep at tt. CLKTS rises at 1 + 4k ns and a frame is caught by the fall 2 ns before
* the rise that ends P. Frames at 47.2, 97.1, 145.1 and 197.1 ns write 5.8 ns into cell 0,
* whose write and full rundown give both slopes, and 3.9 ns into the others. ARM falls 1 ns
* after each WSEL, which clears TAKEN. Cell 0 is read from 212 ns to 440 ns. Cells 1 to 3 are
* then read for 30 ns each, 34 ns apart as after a 16-cycle clear, which is enough for their
* read steps. They are cleared only at the end: a cell cleared from mid-swing kicks VCLR up by
* 27 mV, far more than a cell cleared after a whole rundown in the converter, and the RBUS
* reset carried what was left of it into the next read's start, which took the share of the
* cell's swing on RBUS 0.7% low. Cell 0 takes a second write of 2.5 ns from a frame at 510.5
* ns, during cell 1's read, and is read last. Its two levels give the share of the cell's swing
* that reaches RBUS, since R, RBUS and the comparator's input add to the cell's capacitance
* during a read.
* CLKTS runs in two bursts, to 211 ns for the four writes and from 497 to 519 ns for cell 0's
* second, and is low through the reads: P and TAKEN do not move while no frame comes, and on the
* ideal VDDA its toggling reaches no cell. Running throughout, it took the deck 73% longer at tt
* (524 against 303 s, the two side by side), and the fit moved wstep by 25 uV (0.012 LSB) and
* sw0 by 0.013% at tt, and by 75 uV (0.05 LSB) and 0.04% at ss_cold.
VCLKTS clkts_src clkts_tail pulse(0 {vdd} 0.985n 30p 30p 1.97n 4n 53)
VCLKTS2 clkts_tail 0 pulse(0 {vdd} 496.985n 30p 30p 1.97n 4n 6)
RCLKTS clkts_src clkts 100
* CLKCNT reaches the width generator only through its test launcher, which TMODE gates off,
* so it is held low here; with it running the deck took 45% longer and the fit moved no sweep
* code of the model by more than 0.05 LSB at tt.
VCLKCNT clkcnt 0 0
VFRAME frame_src 0 pwl(0 0 47.185n 0 47.215n {vdd} 50n {vdd} 50.03n 0 97.085n 0 97.115n {vdd} 100n {vdd} 100.03n 0
+ 145.085n 0 145.115n {vdd} 148n {vdd} 148.03n 0 197.085n 0 197.115n {vdd} 200n {vdd} 200.03n 0
+ 510.485n 0 510.515n {vdd} 512.5n {vdd} 512.53n 0)
RFRAME frame_src frame 100
VWRST wrst_src 0 pwl(0 {vddd} 3n {vddd} 3.03n 0)
VARM arm_src 0 pwl(0 0 40n 0 40.03n {vddd} 57n {vddd} 57.03n 0 90n 0 90.03n {vddd} 107n {vddd} 107.03n 0
+ 138n 0 138.03n {vddd} 157n {vddd} 157.03n 0 190n 0 190.03n {vddd} 207n {vddd} 207.03n 0
+ 503n 0 503.03n {vddd} 521n {vddd} 521.03n 0)
XBWRST wrst wrst_src vddd 0 sg13g2_buf_2
XBARM arm arm_src vddd 0 sg13g2_buf_2
XWGEN vdda 0 wrst frame clkts clkcnt arm 0 0 0 p taken hantic_wgen
XBTAKEN taken_logic taken vddd 0 sg13g2_buf_1
VWSEL0 wsel0_src 0 pwl(0 0 12n 0 12.03n {vddd} 56n {vddd} 56.03n 0 476n 0 476.03n {vddd} 520n {vddd} 520.03n 0)
VWSEL1 wsel1_src 0 pulse(0 {vddd} 62n 30p 30p 44n 10u)
VWSEL2 wsel2_src 0 pulse(0 {vddd} 112n 30p 30p 44n 10u)
VWSEL3 wsel3_src 0 pulse(0 {vddd} 162n 30p 30p 44n 10u)
VCLR0 clr0_src 0 pwl(0 {vddd} 10n {vddd} 10.03n 0 441n 0 441.03n {vddd} 474n {vddd} 474.03n 0
+ 697n 0 697.03n {vddd})
VCLR1 clr1_src 0 pwl(0 {vddd} 60n {vddd} 60.03n 0 697n 0 697.03n {vddd})
VCLR2 clr2_src 0 pwl(0 {vddd} 110n {vddd} 110.03n 0 697n 0 697.03n {vddd})
VCLR3 clr3_src 0 pwl(0 {vddd} 160n {vddd} 160.03n 0 697n 0 697.03n {vddd})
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
