.subckt hantic_array VDDA VSSA X Y VGW VBNC VRST VCLR RBUS P TAKEN RUN BRST
+ WSEL3 WSEL2 WSEL1 WSEL0 CLR3 CLR2 CLR1 CLR0 RSEL3 RSEL2 RSEL1 RSEL0

* SHARED
XITP TB TAKEN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XITN TB TAKEN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIBP BB BRST VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XIBN BB BRST VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XSBN RBUS BRST VCLR VSSA sg13_lv_nmos w=1u l=0.13u
XSBP RBUS BB VCLR VDDA sg13_lv_pmos w=2u l=0.13u

* CELL 0
* 34.6 um square, 1.8 pF: 0.267 V at 6 ns of 80 uA leaves 80 mV to the write cascode at ss_cold
XC0 C0 VSSA cap_cmim w=34.6u l=34.6u
* write cascode, gm/ID 16 at 80 uA and short, so its gate swings fast; the same part at every cell and in the dummy keeps X still
XMW0 C0 GW0 X VDDA sg13_lv_pmos w=32u l=0.13u ng=4
XWAP1_0 NW0 P VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XWAP2_0 NW0 WSEL0 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XWAN1_0 NW0 P WA0 VSSA sg13_lv_nmos w=0.7u l=0.13u
XWAN2_0 WA0 WSEL0 VSSA VSSA sg13_lv_nmos w=0.7u l=0.13u
XWIP0 EW0 NW0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XWIN0 EW0 NW0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
* gate driver swings VDDA..VGW; strong pull-down, weak pull-up, so steering on X is make-before-break
XWDP0 GW0 EW0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XWDN0 GW0 EW0 VGW VSSA sg13_lv_nmos w=8u l=0.13u
* read cascode, gm/ID 20 at 2.5 uA
XMR0 C0 GR0 Y VSSA sg13_lv_nmos w=2u l=0.5u
XRAP1_0 NR0 RUN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XRAP2_0 NR0 RSEL0 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XRAN1_0 NR0 RUN RA0 VSSA sg13_lv_nmos w=0.7u l=0.13u
XRAN2_0 RA0 RSEL0 VSSA VSSA sg13_lv_nmos w=0.7u l=0.13u
XRIP0 ER0 NR0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XRIN0 ER0 NR0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
* transmission gate to VBNC turns the cascode on; the pull-down is weak for make-before-break on Y
XRTN0 GR0 ER0 VBNC VSSA sg13_lv_nmos w=1u l=0.13u
XRTP0 GR0 NR0 VBNC VDDA sg13_lv_pmos w=2u l=0.13u
XRDN0 GR0 NR0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u
* hold switch to VRST while selected and not yet taken
XHAP1_0 NH0 TB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XHAP2_0 NH0 WSEL0 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XHAN1_0 NH0 TB HA0 VSSA sg13_lv_nmos w=0.7u l=0.13u
XHAN2_0 HA0 WSEL0 VSSA VSSA sg13_lv_nmos w=0.7u l=0.13u
XHIP0 EH0 NH0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XHIN0 EH0 NH0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XHSN0 C0 EH0 VRST VSSA sg13_lv_nmos w=1u l=0.13u
XHSP0 C0 NH0 VRST VDDA sg13_lv_pmos w=2u l=0.13u
* sense switch to RBUS
XSIP0 SB0 RSEL0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XSIN0 SB0 RSEL0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XSSN0 C0 RSEL0 RBUS VSSA sg13_lv_nmos w=1u l=0.13u
XSSP0 C0 SB0 RBUS VDDA sg13_lv_pmos w=2u l=0.13u
* clear switch to VCLR
XCIP0 CB0 CLR0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XCIN0 CB0 CLR0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XCSN0 C0 CLR0 VCLR VSSA sg13_lv_nmos w=1u l=0.13u
XCSP0 C0 CB0 VCLR VDDA sg13_lv_pmos w=2u l=0.13u

* CELL 1
* 34.6 um square, 1.8 pF: 0.267 V at 6 ns of 80 uA leaves 80 mV to the write cascode at ss_cold
XC1 C1 VSSA cap_cmim w=34.6u l=34.6u
* write cascode, gm/ID 16 at 80 uA and short, so its gate swings fast; the same part at every cell and in the dummy keeps X still
XMW1 C1 GW1 X VDDA sg13_lv_pmos w=32u l=0.13u ng=4
XWAP1_1 NW1 P VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XWAP2_1 NW1 WSEL1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XWAN1_1 NW1 P WA1 VSSA sg13_lv_nmos w=0.7u l=0.13u
XWAN2_1 WA1 WSEL1 VSSA VSSA sg13_lv_nmos w=0.7u l=0.13u
XWIP1 EW1 NW1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XWIN1 EW1 NW1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
* gate driver swings VDDA..VGW; strong pull-down, weak pull-up, so steering on X is make-before-break
XWDP1 GW1 EW1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XWDN1 GW1 EW1 VGW VSSA sg13_lv_nmos w=8u l=0.13u
* read cascode, gm/ID 20 at 2.5 uA
XMR1 C1 GR1 Y VSSA sg13_lv_nmos w=2u l=0.5u
XRAP1_1 NR1 RUN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XRAP2_1 NR1 RSEL1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XRAN1_1 NR1 RUN RA1 VSSA sg13_lv_nmos w=0.7u l=0.13u
XRAN2_1 RA1 RSEL1 VSSA VSSA sg13_lv_nmos w=0.7u l=0.13u
XRIP1 ER1 NR1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XRIN1 ER1 NR1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
* transmission gate to VBNC turns the cascode on; the pull-down is weak for make-before-break on Y
XRTN1 GR1 ER1 VBNC VSSA sg13_lv_nmos w=1u l=0.13u
XRTP1 GR1 NR1 VBNC VDDA sg13_lv_pmos w=2u l=0.13u
XRDN1 GR1 NR1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u
* hold switch to VRST while selected and not yet taken
XHAP1_1 NH1 TB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XHAP2_1 NH1 WSEL1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XHAN1_1 NH1 TB HA1 VSSA sg13_lv_nmos w=0.7u l=0.13u
XHAN2_1 HA1 WSEL1 VSSA VSSA sg13_lv_nmos w=0.7u l=0.13u
XHIP1 EH1 NH1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XHIN1 EH1 NH1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XHSN1 C1 EH1 VRST VSSA sg13_lv_nmos w=1u l=0.13u
XHSP1 C1 NH1 VRST VDDA sg13_lv_pmos w=2u l=0.13u
* sense switch to RBUS
XSIP1 SB1 RSEL1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XSIN1 SB1 RSEL1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XSSN1 C1 RSEL1 RBUS VSSA sg13_lv_nmos w=1u l=0.13u
XSSP1 C1 SB1 RBUS VDDA sg13_lv_pmos w=2u l=0.13u
* clear switch to VCLR
XCIP1 CB1 CLR1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XCIN1 CB1 CLR1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XCSN1 C1 CLR1 VCLR VSSA sg13_lv_nmos w=1u l=0.13u
XCSP1 C1 CB1 VCLR VDDA sg13_lv_pmos w=2u l=0.13u

* CELL 2
* 34.6 um square, 1.8 pF: 0.267 V at 6 ns of 80 uA leaves 80 mV to the write cascode at ss_cold
XC2 C2 VSSA cap_cmim w=34.6u l=34.6u
* write cascode, gm/ID 16 at 80 uA and short, so its gate swings fast; the same part at every cell and in the dummy keeps X still
XMW2 C2 GW2 X VDDA sg13_lv_pmos w=32u l=0.13u ng=4
XWAP1_2 NW2 P VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XWAP2_2 NW2 WSEL2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XWAN1_2 NW2 P WA2 VSSA sg13_lv_nmos w=0.7u l=0.13u
XWAN2_2 WA2 WSEL2 VSSA VSSA sg13_lv_nmos w=0.7u l=0.13u
XWIP2 EW2 NW2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XWIN2 EW2 NW2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
* gate driver swings VDDA..VGW; strong pull-down, weak pull-up, so steering on X is make-before-break
XWDP2 GW2 EW2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XWDN2 GW2 EW2 VGW VSSA sg13_lv_nmos w=8u l=0.13u
* read cascode, gm/ID 20 at 2.5 uA
XMR2 C2 GR2 Y VSSA sg13_lv_nmos w=2u l=0.5u
XRAP1_2 NR2 RUN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XRAP2_2 NR2 RSEL2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XRAN1_2 NR2 RUN RA2 VSSA sg13_lv_nmos w=0.7u l=0.13u
XRAN2_2 RA2 RSEL2 VSSA VSSA sg13_lv_nmos w=0.7u l=0.13u
XRIP2 ER2 NR2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XRIN2 ER2 NR2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
* transmission gate to VBNC turns the cascode on; the pull-down is weak for make-before-break on Y
XRTN2 GR2 ER2 VBNC VSSA sg13_lv_nmos w=1u l=0.13u
XRTP2 GR2 NR2 VBNC VDDA sg13_lv_pmos w=2u l=0.13u
XRDN2 GR2 NR2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u
* hold switch to VRST while selected and not yet taken
XHAP1_2 NH2 TB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XHAP2_2 NH2 WSEL2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XHAN1_2 NH2 TB HA2 VSSA sg13_lv_nmos w=0.7u l=0.13u
XHAN2_2 HA2 WSEL2 VSSA VSSA sg13_lv_nmos w=0.7u l=0.13u
XHIP2 EH2 NH2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XHIN2 EH2 NH2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XHSN2 C2 EH2 VRST VSSA sg13_lv_nmos w=1u l=0.13u
XHSP2 C2 NH2 VRST VDDA sg13_lv_pmos w=2u l=0.13u
* sense switch to RBUS
XSIP2 SB2 RSEL2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XSIN2 SB2 RSEL2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XSSN2 C2 RSEL2 RBUS VSSA sg13_lv_nmos w=1u l=0.13u
XSSP2 C2 SB2 RBUS VDDA sg13_lv_pmos w=2u l=0.13u
* clear switch to VCLR
XCIP2 CB2 CLR2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XCIN2 CB2 CLR2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XCSN2 C2 CLR2 VCLR VSSA sg13_lv_nmos w=1u l=0.13u
XCSP2 C2 CB2 VCLR VDDA sg13_lv_pmos w=2u l=0.13u

* CELL 3
* 34.6 um square, 1.8 pF: 0.267 V at 6 ns of 80 uA leaves 80 mV to the write cascode at ss_cold
XC3 C3 VSSA cap_cmim w=34.6u l=34.6u
* write cascode, gm/ID 16 at 80 uA and short, so its gate swings fast; the same part at every cell and in the dummy keeps X still
XMW3 C3 GW3 X VDDA sg13_lv_pmos w=32u l=0.13u ng=4
XWAP1_3 NW3 P VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XWAP2_3 NW3 WSEL3 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XWAN1_3 NW3 P WA3 VSSA sg13_lv_nmos w=0.7u l=0.13u
XWAN2_3 WA3 WSEL3 VSSA VSSA sg13_lv_nmos w=0.7u l=0.13u
XWIP3 EW3 NW3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XWIN3 EW3 NW3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
* gate driver swings VDDA..VGW; strong pull-down, weak pull-up, so steering on X is make-before-break
XWDP3 GW3 EW3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XWDN3 GW3 EW3 VGW VSSA sg13_lv_nmos w=8u l=0.13u
* read cascode, gm/ID 20 at 2.5 uA
XMR3 C3 GR3 Y VSSA sg13_lv_nmos w=2u l=0.5u
XRAP1_3 NR3 RUN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XRAP2_3 NR3 RSEL3 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XRAN1_3 NR3 RUN RA3 VSSA sg13_lv_nmos w=0.7u l=0.13u
XRAN2_3 RA3 RSEL3 VSSA VSSA sg13_lv_nmos w=0.7u l=0.13u
XRIP3 ER3 NR3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XRIN3 ER3 NR3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
* transmission gate to VBNC turns the cascode on; the pull-down is weak for make-before-break on Y
XRTN3 GR3 ER3 VBNC VSSA sg13_lv_nmos w=1u l=0.13u
XRTP3 GR3 NR3 VBNC VDDA sg13_lv_pmos w=2u l=0.13u
XRDN3 GR3 NR3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u
* hold switch to VRST while selected and not yet taken
XHAP1_3 NH3 TB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XHAP2_3 NH3 WSEL3 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XHAN1_3 NH3 TB HA3 VSSA sg13_lv_nmos w=0.7u l=0.13u
XHAN2_3 HA3 WSEL3 VSSA VSSA sg13_lv_nmos w=0.7u l=0.13u
XHIP3 EH3 NH3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XHIN3 EH3 NH3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XHSN3 C3 EH3 VRST VSSA sg13_lv_nmos w=1u l=0.13u
XHSP3 C3 NH3 VRST VDDA sg13_lv_pmos w=2u l=0.13u
* sense switch to RBUS
XSIP3 SB3 RSEL3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XSIN3 SB3 RSEL3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XSSN3 C3 RSEL3 RBUS VSSA sg13_lv_nmos w=1u l=0.13u
XSSP3 C3 SB3 RBUS VDDA sg13_lv_pmos w=2u l=0.13u
* clear switch to VCLR
XCIP3 CB3 CLR3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XCIN3 CB3 CLR3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XCSN3 C3 CLR3 VCLR VSSA sg13_lv_nmos w=1u l=0.13u
XCSP3 C3 CB3 VCLR VDDA sg13_lv_pmos w=2u l=0.13u
.ends
