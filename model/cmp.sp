model cmp: comparator offset and delay on rundown ramps of three slopes, with hantic_bias

* SUPPLIES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VSRC vsrc 0 {vdd}

* REFERENCE CURRENT
IREF vsrc iref 10u
RIREF vsrc iref 10meg
CIREF iref 0 2p

* BIAS AND ITS LOADS
XBIAS vdda 0 iref vbp vbpc vbnc vbcmp vref vrst vclr vrd hantic_bias
* gate loads of the current source and the array (estimates)
CLBP vbp vdda 35p
CLBPC vbpc vdda 0.4p
CLBNC vbnc 0 0.2p

* COMPARATOR UNDER TEST AND ITS LOAD
XCMP vdda 0 vbcmp rbus vref cmp hantic_cmp
XLOAD cmp_logic cmp vddd 0 sg13g2_buf_1

* RAMPS
* RBUS follows VREF plus a bench waveform through 2 kOhm, about a sense switch. RBUS rests at
* VREF (cleared), steps up as a cell is connected, and runs down through VREF for 45 ns at
* 0.9, 1.4 and 2.0 mV/ns, as a read does near its end. Each ramp ends 20 mV below VREF.
ERBUS ramp_base 0 vref 0 1
VRAMP ramp ramp_base pwl(0 0 20n 0 21n 40.5m 66n 0 88.2n -20m 89.2n 0
+ 120n 0 121n 63m 166n 0 180.3n -20m 181.3n 0
+ 210n 0 211n 90m 256n 0 266n -20m 267n 0)
RRBUS ramp rbus 2k
CRBUS rbus 0 100f

* OFFSET COPY
* A second comparator on its own supply, swept at DC about VREF
VDDC2 vddc2 0 {vdd}
XCMP2 vddc2 0 vbcmp inp2 vref out2 hantic_cmp
EOS inp1 0 vref 0 1
VOS inp2 inp1 0
XLOAD2 outd2 out2 vddd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
save cmp rbus vref out2 vdda
dc VOS -6m 6m 20u
let half = v(vdda) / 2
meas dc trip when v(out2)=half
let offset_v = trip
print offset_v

tran 50p 300n
wrdata cmp.txt v(cmp) v(rbus) v(vref)
.endc
.end
