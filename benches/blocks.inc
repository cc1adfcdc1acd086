* The including deck drives p, taken, run, brst and each cell's wsel, clr and rsel.

.include sg13g2_stdcell.spice
.include cells/hantic_bias.spice
.include cells/hantic_cmp.spice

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
