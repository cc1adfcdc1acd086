.subckt hantic_cell VDDA VSSA C X R VGW VRST VCLR RBUS P TB RUN WSEL CLR RSEL
* 40 um square, 2.4 pF: 0.2 V at 6 ns of 80 uA (0.23 V with capacitors bcs), so the write
* cascode keeps 0.29 V at the top of a full-scale write at ff, 1.08 V, 85 C. With 1.8 pF it
* kept 0.14 V there, and the LSB rose 1.4% from 1.32 V to 1.08 V.
XC C VSSA cap_cmim w=40u l=40u

* WRITE
* gm/ID 16 at 80 uA and short, so its gate swings fast; the same part at every cell and in the dummy keeps X still
XMW C GW X VDDA sg13_lv_pmos w=32u l=0.13u ng=4
* EW carries XWDP's long gate and the hold driver, so the stage before it and XWIP are wider.
* With 0.7u, 0.7u and 1.2u, GW fell 0.1 ns later on the drawn array, after the dummy had let
* go, and the larger rise of X at the start moved the charge bench's LSB by -0.3 ps.
XWAP1 NW P VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XWAP2 NW WSEL VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XWAN1 NW P WA VSSA sg13_lv_nmos w=1.4u l=0.13u
XWAN2 WA WSEL VSSA VSSA sg13_lv_nmos w=1.4u l=0.13u
XWIP EW NW VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XWIN EW NW VSSA VSSA sg13_lv_nmos w=2u l=0.13u  $ EW falls 0.15 ns after NW (0.36 ns at 0.3u), so its mismatch moves the write end less
* gate driver swings VDDA..VGW; strong pull-down, weak pull-up, so steering on X is make-before-break
* The pull-up sets when the cell lets go, so it is long for matching: a 0.6u/0.13u one spread
* the cells' gate rises over 35 ps. Slower ones (2u/1u, 3u/0.75u) matched better, but the
* longer overlap on X bent the charge line by another 0.05 LSB.
XWDP GW EW VDDA VDDA sg13_lv_pmos w=2u l=0.5u
XWDN GW EW VGW VSSA sg13_lv_nmos w=8u l=0.13u

* READ SWITCH TO R
* The shared read cascode's gate never moves; the cell is chosen here, at its drain.
XRAP1 NR RUN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XRAP2 NR RSEL VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XRAN1 NR RUN RA VSSA sg13_lv_nmos w=0.7u l=0.13u
XRAN2 RA RSEL VSSA VSSA sg13_lv_nmos w=0.7u l=0.13u
XRIP ER NR VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XRIN ER NR VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XRSN C ER R VSSA sg13_lv_nmos w=1u l=0.13u
XRSP C NR R VDDA sg13_lv_pmos w=2u l=0.13u

* HOLD SWITCH TO VRST
* Closed while selected and not yet taken. VRST lies below a pmos threshold at every corner,
* so the switch is an nmos alone, 4 um so that 32 ns on VRST settle a cell to 0.01 mV at ss_cold.
* EW opens it too, ahead of the write cascode's gate. Opened by TAKEN alone it let go 0.8 ns into
* the write, and the 0.2 to 2.5 mV it took into VRST set most of the cell spread.
XHAP1 NH TB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XHAP2 NH WSEL VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XHAN1 NH TB HA VSSA sg13_lv_nmos w=0.7u l=0.13u
XHAN2 HA WSEL VSSA VSSA sg13_lv_nmos w=0.7u l=0.13u
XHIP HP NH VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XHIQ EH EW HP VDDA sg13_lv_pmos w=0.6u l=0.13u
XHIN EH NH VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XHIW EH EW VSSA VSSA sg13_lv_nmos w=2u l=0.13u  $ twice XWDN's speed on a tenth of its load, so EH is down before GW
XHSN C EH VRST VSSA sg13_lv_nmos w=4u l=0.13u

* SENSE SWITCH TO RBUS
* carries no current, so the comparator sees the cell itself
XSIP SB RSEL VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XSIN SB RSEL VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XSSN C RSEL RBUS VSSA sg13_lv_nmos w=1u l=0.13u
XSSP C SB RBUS VDDA sg13_lv_pmos w=2u l=0.13u

* CLEAR SWITCH TO VCLR
* 4 um each. At 1 um and 2 um a cell freed at full scale kept 10 mV over VCLR after a 32 ns
* clear, which the hold then dumped into VRST.
XCIP CB CLR VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XCIN CB CLR VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XCSN C CLR VCLR VSSA sg13_lv_nmos w=4u l=0.13u
XCSP C CB VCLR VDDA sg13_lv_pmos w=4u l=0.13u
.ends

.subckt hantic_array VDDA VSSA X Y VGW VBNC VRST VCLR VRD RBUS P TAKEN RUN BRST
+ WSEL3 WSEL2 WSEL1 WSEL0 CLR3 CLR2 CLR1 CLR0 RSEL3 RSEL2 RSEL1 RSEL0

* SHARED INVERTERS
XITP TB TAKEN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XITN TB TAKEN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIBP BB BRST VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XIBN BB BRST VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIRP RB RUN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XIRN RB RUN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u

* RBUS RESET
XSBN RBUS BRST VCLR VSSA sg13_lv_nmos w=1u l=0.13u
XSBP RBUS BB VCLR VDDA sg13_lv_pmos w=2u l=0.13u

* GATE PRE-RAIL
* A cell's write cascode gate brings 40 fC down from VDDA as P rises. VGL, the low rail of
* the four gate drivers, is on VGP until PD follows P, so that charge lands on VGP's 2 pF
* and the light VGW sees only what is left once the gate has settled. While idle VGP is tied
* back to VGW.
XPDAP PD1 P VDDA VDDA sg13_lv_pmos w=0.6u l=0.3u
XPDAN PD1 P VSSA VSSA sg13_lv_nmos w=0.3u l=0.3u
XPDBP PD2 PD1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.3u
XPDBN PD2 PD1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.3u
XPDCP PD3 PD2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.3u
XPDCN PD3 PD2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.3u
XPDDP PD PD3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.3u  $ PD follows P by 0.6 to 1.2 ns on the drawn blocks, once the gate has about settled
XPDDN PD PD3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.3u
XGNP1 NPD P VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XGNP2 NPD PD VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XGNN1 NPD P GNA VSSA sg13_lv_nmos w=0.6u l=0.13u
XGNN2 GNA PD VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
XGAP APD NPD VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XGAN APD NPD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XGIP1 GIA P VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XGIP2 IDL PD GIA VDDA sg13_lv_pmos w=1.2u l=0.13u
XGIN1 IDL P VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XGIN2 IDL PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XSGP VGL NPD VGP VSSA sg13_lv_nmos w=8u l=0.13u  $ with XWDN the gate is within 20 mV of VGP 0.6 to 0.9 ns after P on the drawn array
XSGW VGL APD VGW VSSA sg13_lv_nmos w=4u l=0.13u
XRGP VGP VGR VSSA rppd w=0.5u l=6u b=0
XSGR VGR IDL VGW VSSA sg13_lv_nmos w=4u l=0.13u  $ 10 ns with XCGP; a slower tie left VGP 2 mV up for a cell written 60 ns later
XCGP VGP VSSA cap_cmim w=36u l=36u  $ 2 pF, the gate's charge lifts it 20 mV

* READ CASCODE
* gm/ID 20 at 2.5 uA. Its gate stays on VBNC and it always conducts, so neither VBNC, Y
* nor the sink mirror sees a read begin or end.
XMR R VBNC Y VSSA sg13_lv_nmos w=2u l=0.5u

* READ DUMMY
* R waits on VRD, a few mV under a rundown's end level, while no cell is read, so the
* cascode and the sink never stop. It opens on RUN directly, ahead of the cell's switch,
* because an overlap would lose cell charge into VRD. Not VCLR: the 2.5 uA it takes moved
* VCLR by 6 mV between reads and no read, and the cleared cells carried that into VRST.
XDSN R RB VRD VSSA sg13_lv_nmos w=1u l=0.13u
XDSP R RUN VRD VDDA sg13_lv_pmos w=2u l=0.13u

* STORAGE CELLS
XCELL0 VDDA VSSA C0 X R VGL VRST VCLR RBUS P TB RUN WSEL0 CLR0 RSEL0 hantic_cell
XCELL1 VDDA VSSA C1 X R VGL VRST VCLR RBUS P TB RUN WSEL1 CLR1 RSEL1 hantic_cell
XCELL2 VDDA VSSA C2 X R VGL VRST VCLR RBUS P TB RUN WSEL2 CLR2 RSEL2 hantic_cell
XCELL3 VDDA VSSA C3 X R VGL VRST VCLR RBUS P TB RUN WSEL3 CLR3 RSEL3 hantic_cell
.ends
