hantic single-shot noise estimate
* ngspice has no periodic noise analysis and its devices are silent in transient,
* so this is an estimate from .noise at fixed operating points:
*  - comparator noise referred to its input at the trip point, integrated from
*    1 kHz to 50 MHz, the noise bandwidth 1/(2 td) of a 10 ns decision on the ramp;
*  - VREF and VRST output noise, integrated over the whole band;
*  - kT/C of the 2.4 pF cell at the corner temperature;
*  - current noise of the 32 write units and of the sink (unit 33 and its NMOS mirror),
*    each weighted by its integration window, 6 ns for the charge and 192 ns for the
*    full-scale rundown.
* One LSB at the cell is 2.08 mV (1.04 mV/ns for 2 ns). rppd makes thermal noise in
* .noise here (checked against kT/C), so the reference resistors are counted.
.include sg13g2_stdcell.spice

* SUPPLIES AND REFERENCE CURRENT
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VSRC vsrc 0 {vdd}
IREF vsrc iref 10u
RIREF vsrc iref 20meg
CIREF iref 0 1p

* BIAS
XBIAS vdda 0 iref vbp vbpc vbnc vbcmp vref vrst vclr vrd hantic_bias

* COMPARATOR AT ITS TRIP POINT
XCMP vdda 0 vbcmp inp vref out hantic_cmp
XLOAD outd out vddd 0 sg13g2_buf_1
EIN inp1 0 vref 0 1
VIN inp inp1 dc 0 ac 1
* RBUS with its cell, seen through the sense switch
RSENSE inp cell 3k
XCELL cell 0 cap_cmim w=40u l=40u

* CURRENT SOURCE WRITING AND RUNNING DOWN
* P high: one write cascode takes the 32 units, and the read cascode, its gate on VBNC, feeds the sink.
XSRC vdda 0 vbp vbpc vbnc vdda x y vgw hantic_isrc
XMW cw vgw x vdda sg13_lv_pmos w=32u l=0.13u ng=4
VSW cw cws 0
VCW cws 0 0.5
XMR cr vbnc y 0 sg13_lv_nmos w=2u l=0.5u
VSR crs cr 0
VCR crs 0 0.5
* noiseless transresistances, 1 V per uA
HW hw 0 VSW 1e6
HR hr 0 VSR 1e6

* TEMPERATURE
BT tk 0 V=temper+273.15

.control
dc VIN -3m 3m 10u
meas dc trip when v(out)=0.5*v(vdda)
alter VIN dc = trip
op
let kelvin = v(tk)
let ktc = sqrt(1.380649e-23*kelvin/2.4e-12)

* comparator, input-referred
noise v(out) VIN dec 50 1k 10g
setplot noise1
let band = frequency le 50e6
let vn = sqrt(integ(inoise_spectrum^2*band)[length(frequency)-1])

* VREF and VRST
noise v(vref) VIN dec 50 1k 10g
setplot noise3
let vn = sqrt(integ(onoise_spectrum^2)[length(frequency)-1])
noise v(vrst) VIN dec 50 1k 10g
setplot noise5
let vn = sqrt(integ(onoise_spectrum^2)[length(frequency)-1])

* write and sink current, weighted by |sin(pi f T)/(pi f)|^2 and seen on the cell
noise v(hw) VIN dec 200 1k 10g
setplot noise7
let window = (sin(pi*frequency*6e-9)/(pi*frequency))^2
let vn = sqrt(integ((onoise_spectrum/1e6)^2*window)[length(frequency)-1])/2.4e-12
noise v(hr) VIN dec 200 1k 10g
setplot noise9
let window = (sin(pi*frequency*192e-9)/(pi*frequency))^2
let vn = sqrt(integ((onoise_spectrum/1e6)^2*window)[length(frequency)-1])/2.4e-12

let cmp_uv = noise1.vn*1e6
let vref_uv = noise3.vn*1e6
let vrst_uv = noise5.vn*1e6
let write_uv = noise7.vn*1e6
let run_uv = noise9.vn*1e6
let ktc_uv = op1.ktc*1e6
let rms_lsb = sqrt(cmp_uv^2 + vref_uv^2 + vrst_uv^2 + ktc_uv^2 + write_uv^2 + run_uv^2)*1e-6/2.08e-3
print cmp_uv vref_uv vrst_uv ktc_uv write_uv run_uv rms_lsb
.endc
.end
