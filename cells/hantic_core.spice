.subckt hantic_core VDDA VSSA IREF FRAME CLKTS CLKCNT WRST ARM TMODE TSTART TSTOP
+ RUN BRST WSEL3 WSEL2 WSEL1 WSEL0 CLR3 CLR2 CLR1 CLR0 RSEL3 RSEL2 RSEL1 RSEL0
+ P TAKEN CMP

XBIAS VDDA VSSA IREF VBP VBPC VBNC VBCMP VREF VRST VCLR VRD hantic_bias
XISRC VDDA VSSA VBP VBPC VBNC P X Y VGW hantic_isrc
XARRAY VDDA VSSA X Y VGW VBNC VRST VCLR VRD RBUS P TAKEN RUN BRST
+ WSEL3 WSEL2 WSEL1 WSEL0 CLR3 CLR2 CLR1 CLR0 RSEL3 RSEL2 RSEL1 RSEL0 hantic_array
XCMP VDDA VSSA VBCMP RBUS VREF CMP hantic_cmp
XWGEN VDDA VSSA WRST FRAME CLKTS CLKCNT ARM TMODE TSTART TSTOP P TAKEN hantic_wgen
.ends
