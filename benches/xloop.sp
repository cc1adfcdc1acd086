xloop: loop gain of the X regulation amplifier while cell 0 is being written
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
* The loop is opened between the amplifier's output and the array's VGW input, which
* reaches only the gate of cell 0's write cascode while P and WSEL0 are high. The
* inductor closes it at DC and the capacitor feeds the test signal.
XBIAS vdda 0 iref vbp vbpc vbnc vbcmp vref vrst vclr vrd hantic_bias
XISRC vdda 0 vbp vbpc vbnc p x y vgw hantic_isrc
XARRAY vdda 0 x y vgwa vbnc vrst vclr vrd rbus p taken run brst
+ wsel3 wsel2 wsel1 wsel0 clr3 clr2 clr1 clr0 rsel3 rsel2 rsel1 rsel0 hantic_array
LOPEN vgw vgwa 1e6
COPEN vgwa test 1
VTEST test 0 0 ac 1
* the gate that the amplifier no longer sees
CGATE vgw 0 60f

* CELL 0 HELD AT MID-SWING
* 1 kOhm keeps the 80 uA of the write from moving it at DC.
VCELL cell_level 0 0.5
RCELL cell_level xarray.c0 1k

* CONTROL
VBUSY busy 0 {vddd}
VIDLE idle 0 0
XBP p busy vddd 0 sg13g2_buf_2
XBW0 wsel0 busy vddd 0 sg13g2_buf_2
XBTAKEN taken busy vddd 0 sg13g2_buf_2
XBRUN run idle vddd 0 sg13g2_buf_2
XBBRST brst busy vddd 0 sg13g2_buf_2
XBW1 wsel1 idle vddd 0 sg13g2_buf_2
XBW2 wsel2 idle vddd 0 sg13g2_buf_2
XBW3 wsel3 idle vddd 0 sg13g2_buf_2
XBC0 clr0 idle vddd 0 sg13g2_buf_2
XBC1 clr1 busy vddd 0 sg13g2_buf_2
XBC2 clr2 busy vddd 0 sg13g2_buf_2
XBC3 clr3 busy vddd 0 sg13g2_buf_2
XBR0 rsel0 idle vddd 0 sg13g2_buf_2
XBR1 rsel1 idle vddd 0 sg13g2_buf_2
XBR2 rsel2 idle vddd 0 sg13g2_buf_2
XBR3 rsel3 idle vddd 0 sg13g2_buf_2

.control
op
let x_offset_mv = (v(x)-v(xisrc.u33))*1e3
print x_offset_mv
ac dec 40 10k 10g
let gain = -v(vgw)/v(vgwa)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_hz when gain_db=0 fall=1
meas ac dc_gain_db find gain_db at=10k
meas ac phase_ugf find phase at=ugf_hz
let pm_deg = 180+phase_ugf
let ugf_mhz = ugf_hz/1e6
print dc_gain_db ugf_mhz pm_deg
.endc
.end
