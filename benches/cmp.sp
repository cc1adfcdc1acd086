hantic_cmp block bench with hantic_bias
.include sg13g2_stdcell.spice
.option reltol=1e-4 method=gear

* SUPPLIES
* The comparator has its own source so that its power is read alone.
VDDA vdda 0 {vdd}
VDDC vddc 0 {vdd}
VDDD vddd 0 {vddd}
VSRC vsrc 0 {vdd}

* REFERENCE CURRENT
* bench source: 10 uA with 20 Mohm and a pad's capacitance beside it
IREF vsrc iref 10u
RIREF vsrc iref 20meg
CIREF iref 0 1p

* BIAS AND ITS LOADS
XBIAS vdda 0 iref vbp vbpc vbnc vbcmp vref vrst vclr vrd hantic_bias
* gate loads of the current source and the array (estimates)
CLBP vbp vdda 35p
CLBPC vbpc vdda 0.4p
CLBNC vbnc 0 0.2p

* COMPARATOR UNDER TEST AND ITS LOAD
XCMP vddc 0 vbcmp rbus vref out hantic_cmp
XLOAD outd out vddd 0 sg13g2_buf_1
CLOAD outd 0 5f

* STORAGE CELLS
* Cell A starts 0.23 V above VREF, full scale with capacitors bcs, and is run down by one unit; cell B
* starts 67 mV above VREF, the smallest interval (2 ns of 80 uA), and is run down
* by two units, so the delay is also seen on a ramp twice as steep.
XCA cella 0 cap_cmim w=40u l=40u
XCB cellb 0 cap_cmim w=40u l=40u
EPA pa 0 vref 0 1
VPA pa2 pa 0.23
EPB pb 0 vref 0 1
VPB pb2 pb 0.067
.model preset sw vt=0.5 vh=0 ron=100 roff=1e12
VPRE pre 0 pwl(0 1 5n 1 5.1n 0)
SPA cella pa2 pre 0 preset
SPB cellb pb2 pre 0 preset
IRUN cella 0 pwl(0 0 42n 0 42.2n 2.5u)
IRUNB cellb 0 pwl(0 0 362n 0 362.2n 5u)

* RBUS, SENSE AND CLEAR SWITCHES
* transmission gates as in the array, driven by kit buffers on VDDD
CWR rbus 0 40f
XSAN cella rsela rbus 0 sg13_lv_nmos w=1u l=0.13u
XSAP cella rselab rbus vdda sg13_lv_pmos w=2u l=0.13u
XSBN cellb rselb rbus 0 sg13_lv_nmos w=1u l=0.13u
XSBP cellb rselbb rbus vdda sg13_lv_pmos w=2u l=0.13u
XCLN rbus brst vclr 0 sg13_lv_nmos w=1u l=0.13u
XCLP rbus brstb vclr vdda sg13_lv_pmos w=2u l=0.13u

* CONTROL
* BRST clears RBUS until 40 ns; cell A is read from 42 ns to 320 ns, RBUS is
* cleared again until 350 ns, cell B is connected at 352 ns and run down from 362 ns.
VRA rsa 0 pwl(0 0 42n 0 42.05n {vddd} 320n {vddd} 320.05n 0)
VRB rsb 0 pwl(0 0 352n 0 352.05n {vddd})
VBR bra 0 pwl(0 {vddd} 40n {vddd} 40.05n 0 322n 0 322.05n {vddd} 350n {vddd} 350.05n 0)
XDRA rsela rsa vddd 0 sg13g2_buf_1
XDRAB rselab rsela vddd 0 sg13g2_inv_1
XDRB rselb rsb vddd 0 sg13g2_buf_1
XDRBB rselbb rselb vddd 0 sg13g2_inv_1
XDBR brst bra vddd 0 sg13g2_buf_1
XDBRB brstb brst vddd 0 sg13g2_inv_1

* OFFSET COPY
* A second comparator on its own supply, swept at DC about VREF.
VDDC2 vddc2 0 {vdd}
XCMP2 vddc2 0 vbcmp inp2 vref out2 hantic_cmp
EOS inp1 0 vref 0 1
VOS inp2 inp1 0
XLOAD2 outd2 out2 vddd 0 sg13g2_buf_1

* MEASUREMENT LEVELS
EHALF half 0 vddc 0 0.5
ENINE ninety 0 vddc 0 0.9
ETEN ten 0 vddc 0 0.1

.control
save vbp vbpc vbnc vbcmp vref vrst vclr rbus out out2 cella cellb rsela rselb half ninety ten vddc vdda#branch vddc#branch
op
let vbp = v(vbp)
let vbpc = v(vbpc)
let vbnc = v(vbnc)
let vbcmp = v(vbcmp)
let vref = v(vref)
let vrst = v(vrst)
let vclr = v(vclr)
let bias_ua = -i(vdda)*1e6
let vrst_mv = (v(vrst)-v(vref))*1e3
let vclr_mv = (v(vclr)-v(vref))*1e3
print vbp vbpc vbnc vbcmp vref vrst vclr bias_ua vrst_mv vclr_mv

dc VOS -10m 10m 10u
meas dc trip when v(out2)=v(half)
let offset_mv = trip*1e3
print offset_mv

tran 0.1n 420n
let dvin = v(rbus)-v(vref)
meas tran tcross when dvin=0 fall=1 td=100n
meas tran tout when v(out)=v(half) fall=1 td=100n
let delay_ns = (tout-tcross)*1e9
meas tran tfall90 when v(out)=v(ninety) fall=1 td=100n
meas tran tfall10 when v(out)=v(ten) fall=1 td=100n
let fall_ns = (tfall10-tfall90)*1e9
meas tran va1 find v(cella) at=100n
meas tran va2 find v(cella) at=200n
let slope_mv_ns = (va1-va2)*10
let overdrive_mv = delay_ns*slope_mv_ns
meas tran tcrossb when dvin=0 fall=1 td=362n
meas tran toutb when v(out)=v(half) fall=1 td=362n
let delay_fast_ns = (toutb-tcrossb)*1e9
meas tran vb1 find v(cellb) at=370n
meas tran vb2 find v(cellb) at=380n
let slope_fast_mv_ns = (vb1-vb2)*100

* RECOVERY
* From each connection to the last time OUT is below 90% of the supply in the
* next 30 ns; zero if OUT never leaves the high level.
meas tran tja when v(rsela)=v(half) rise=1
meas tran tjb when v(rselb)=v(half) rise=1
let lowa = (time gt tja) * (time lt tja+30n) * (v(out) lt v(ninety))
let lowb = (time gt tjb) * (time lt tjb+30n) * (v(out) lt v(ninety))
let rec_a = 0
let rec_b = 0
if vecmax(lowa) gt 0
  let rec_a = (vecmax(lowa * time) - tja)*1e9
end
if vecmax(lowb) gt 0
  let rec_b = (vecmax(lowb * time) - tjb)*1e9
end
let recovery_ns = rec_a
if rec_b > rec_a
  let recovery_ns = rec_b
end
meas tran ivddc avg i(vddc) from=10n to=400n
meas tran vsup find v(vddc) at=10n
let power_uw = -ivddc*vsup*1e6
meas tran iref_max max v(vref) from=10n to=400n
meas tran iref_min min v(vref) from=10n to=400n
let vref_pp_mv = (iref_max-iref_min)*1e3
print delay_ns fall_ns slope_mv_ns overdrive_mv delay_fast_ns slope_fast_mv_ns rec_a rec_b recovery_ns power_uw vref_pp_mv
.endc
.end
