hantic_cmp offset spread over copies

* SUPPLIES AND REFERENCE CURRENT
VDDA vdda 0 {vdd}
VSRC vsrc 0 {vdd}
IREF vsrc iref 10u
RIREF vsrc iref 20meg
CIREF iref 0 1p
XBIAS vdda 0 iref vbp vbpc vbnc vbcmp vref vrst vclr vrd hantic_bias

* COMPARATOR COPIES
* 30 copies share one input swept about VREF. Each copy draws its own mismatch when
* the bench runs with samples, and all copies trip together without them.
EOS inp1 0 vref 0 1
VOS inp inp1 0
EHALF half 0 vdda 0 0.5
XCMP0 vdda 0 vbcmp inp vref out0 hantic_cmp
XCMP1 vdda 0 vbcmp inp vref out1 hantic_cmp
XCMP2 vdda 0 vbcmp inp vref out2 hantic_cmp
XCMP3 vdda 0 vbcmp inp vref out3 hantic_cmp
XCMP4 vdda 0 vbcmp inp vref out4 hantic_cmp
XCMP5 vdda 0 vbcmp inp vref out5 hantic_cmp
XCMP6 vdda 0 vbcmp inp vref out6 hantic_cmp
XCMP7 vdda 0 vbcmp inp vref out7 hantic_cmp
XCMP8 vdda 0 vbcmp inp vref out8 hantic_cmp
XCMP9 vdda 0 vbcmp inp vref out9 hantic_cmp
XCMP10 vdda 0 vbcmp inp vref out10 hantic_cmp
XCMP11 vdda 0 vbcmp inp vref out11 hantic_cmp
XCMP12 vdda 0 vbcmp inp vref out12 hantic_cmp
XCMP13 vdda 0 vbcmp inp vref out13 hantic_cmp
XCMP14 vdda 0 vbcmp inp vref out14 hantic_cmp
XCMP15 vdda 0 vbcmp inp vref out15 hantic_cmp
XCMP16 vdda 0 vbcmp inp vref out16 hantic_cmp
XCMP17 vdda 0 vbcmp inp vref out17 hantic_cmp
XCMP18 vdda 0 vbcmp inp vref out18 hantic_cmp
XCMP19 vdda 0 vbcmp inp vref out19 hantic_cmp
XCMP20 vdda 0 vbcmp inp vref out20 hantic_cmp
XCMP21 vdda 0 vbcmp inp vref out21 hantic_cmp
XCMP22 vdda 0 vbcmp inp vref out22 hantic_cmp
XCMP23 vdda 0 vbcmp inp vref out23 hantic_cmp
XCMP24 vdda 0 vbcmp inp vref out24 hantic_cmp
XCMP25 vdda 0 vbcmp inp vref out25 hantic_cmp
XCMP26 vdda 0 vbcmp inp vref out26 hantic_cmp
XCMP27 vdda 0 vbcmp inp vref out27 hantic_cmp
XCMP28 vdda 0 vbcmp inp vref out28 hantic_cmp
XCMP29 vdda 0 vbcmp inp vref out29 hantic_cmp

.control
save half out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29
dc VOS -15m 15m 20u
let trips = vector(30)
meas dc trip0 when v(out0)=v(half)
let trips[0] = trip0
meas dc trip1 when v(out1)=v(half)
let trips[1] = trip1
meas dc trip2 when v(out2)=v(half)
let trips[2] = trip2
meas dc trip3 when v(out3)=v(half)
let trips[3] = trip3
meas dc trip4 when v(out4)=v(half)
let trips[4] = trip4
meas dc trip5 when v(out5)=v(half)
let trips[5] = trip5
meas dc trip6 when v(out6)=v(half)
let trips[6] = trip6
meas dc trip7 when v(out7)=v(half)
let trips[7] = trip7
meas dc trip8 when v(out8)=v(half)
let trips[8] = trip8
meas dc trip9 when v(out9)=v(half)
let trips[9] = trip9
meas dc trip10 when v(out10)=v(half)
let trips[10] = trip10
meas dc trip11 when v(out11)=v(half)
let trips[11] = trip11
meas dc trip12 when v(out12)=v(half)
let trips[12] = trip12
meas dc trip13 when v(out13)=v(half)
let trips[13] = trip13
meas dc trip14 when v(out14)=v(half)
let trips[14] = trip14
meas dc trip15 when v(out15)=v(half)
let trips[15] = trip15
meas dc trip16 when v(out16)=v(half)
let trips[16] = trip16
meas dc trip17 when v(out17)=v(half)
let trips[17] = trip17
meas dc trip18 when v(out18)=v(half)
let trips[18] = trip18
meas dc trip19 when v(out19)=v(half)
let trips[19] = trip19
meas dc trip20 when v(out20)=v(half)
let trips[20] = trip20
meas dc trip21 when v(out21)=v(half)
let trips[21] = trip21
meas dc trip22 when v(out22)=v(half)
let trips[22] = trip22
meas dc trip23 when v(out23)=v(half)
let trips[23] = trip23
meas dc trip24 when v(out24)=v(half)
let trips[24] = trip24
meas dc trip25 when v(out25)=v(half)
let trips[25] = trip25
meas dc trip26 when v(out26)=v(half)
let trips[26] = trip26
meas dc trip27 when v(out27)=v(half)
let trips[27] = trip27
meas dc trip28 when v(out28)=v(half)
let trips[28] = trip28
meas dc trip29 when v(out29)=v(half)
let trips[29] = trip29
let offset_mean_mv = mean(trips)*1e3
let offset_sigma_mv = sqrt(mean((trips-mean(trips))^2))*1e3
let offset_worst_mv = vecmax(abs(trips))*1e3
print offset_mean_mv offset_sigma_mv offset_worst_mv
.endc
.end
