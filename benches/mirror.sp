mirror: closed-loop response of the sink mirror's follower loop to a current at its input node
.include sg13g2_stdcell.spice
.include cells/hantic_bias.spice

* SUPPLIES AND REFERENCE CURRENT
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VIREF iref_supply 0 {vdd}
IIREF iref_supply iref 10u
RIREF iref 0 10Meg
CIREF iref 0 2p

* BLOCKS
XBIAS vdda 0 iref vbp vbpc vbnc vbcmp vref vrst vclr vrd hantic_bias
XISRC vdda 0 vbp vbpc vbnc p x y vgw hantic_isrc
XARRAY vdda 0 x y vgw vbnc vrst vclr vrd rbus p taken run brst
+ wsel3 wsel2 wsel1 wsel0 clr3 clr2 clr1 clr0 rsel3 rsel2 rsel1 rsel0 hantic_array

* TEST CURRENT
* Loop gain by Blackman's rule at NG, where unit 33's current meets the input cascode: the
* impedance there with the loop closed, against the same with the mirror gates NIN held at AC
* ground (the follower's transconductance taken out), is 1 + T. CKILL carries no DC.
ITEST 0 xisrc.ng dc 0 ac 1n
CKILL xisrc.nin 0 1e-18

* CONTROL
* idle between conversions: the read dummy holds R, the cells are cleared
VBUSY busy 0 {vddd}
VIDLE idle 0 0
XBP p idle vddd 0 sg13g2_buf_2
XBTAKEN taken idle vddd 0 sg13g2_buf_2
XBRUN run idle vddd 0 sg13g2_buf_2
XBBRST brst busy vddd 0 sg13g2_buf_2
XBW0 wsel0 idle vddd 0 sg13g2_buf_2
XBW1 wsel1 idle vddd 0 sg13g2_buf_2
XBW2 wsel2 idle vddd 0 sg13g2_buf_2
XBW3 wsel3 idle vddd 0 sg13g2_buf_2
XBC0 clr0 busy vddd 0 sg13g2_buf_2
XBC1 clr1 busy vddd 0 sg13g2_buf_2
XBC2 clr2 busy vddd 0 sg13g2_buf_2
XBC3 clr3 busy vddd 0 sg13g2_buf_2
XBR0 rsel0 idle vddd 0 sg13g2_buf_2
XBR1 rsel1 idle vddd 0 sg13g2_buf_2
XBR2 rsel2 idle vddd 0 sg13g2_buf_2
XBR3 rsel3 idle vddd 0 sg13g2_buf_2

.control
op
let ng_v = v(xisrc.ng)
let nin_v = v(xisrc.nin)
let na_v = v(xisrc.na)
let y_v = v(y)
let vds_diff_mv = (v(xisrc.na)-v(y))*1e3
print ng_v nin_v na_v y_v vds_diff_mv
ac dec 50 1k 1g
let z_closed = v(xisrc.ng)
alter ckill c=1
ac dec 50 1k 1g
let z_open = v(xisrc.ng)
let loop = z_open/ac1.z_closed-1
let loop_db = db(loop)
let phase = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find phase at=ugf_hz
let pm_deg = 180+phase_ugf
let ugf_mhz = ugf_hz/1e6
print dc_gain_db ugf_mhz pm_deg
.endc
.end
