.subckt hantic_isrc VDDA VSSA VBP VBPC VBNC P X Y VGW

* UNITS 1 TO 32 ONTO X
* gm/ID 11 at 2.5 uA; 152 um2 each so unit 33 against the mean of 32 stays within 0.6% at 3 sigma
XMU1  X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU2  X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU3  X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU4  X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU5  X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU6  X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU7  X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU8  X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU9  X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU10 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU11 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU12 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU13 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU14 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU15 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU16 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU17 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU18 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU19 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU20 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU21 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU22 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU23 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU24 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU25 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU26 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU27 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU28 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU29 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU30 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU31 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMU32 X VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2

* UNIT 33 AND ITS CASCODE
XMU33 U33 VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
* same current density as the 32u write cascodes at 80 uA, so U33 sits where X sits
XMC33 NIN VBPC U33 VDDA sg13_lv_pmos w=1u l=0.13u

* NMOS 1:1 SINK MIRROR
* Each side is three strings of three w=11u l=8.7u devices: W 33u, L 26u, 860 um2,
* gm/ID 15 at 2.5 uA, 0.85% 3-sigma for the pair. NIN is taken above the input
* cascode (wide-swing), so both sides see VDS = VBNC - VGS of a read cascode.
XMCI NIN VBNC NA VSSA sg13_lv_nmos w=2u l=0.5u
XMI1 NA  NIN NI1 VSSA sg13_lv_nmos w=11u l=8.7u
XMI2 NI1 NIN NI2 VSSA sg13_lv_nmos w=11u l=8.7u
XMI3 NI2 NIN VSSA VSSA sg13_lv_nmos w=11u l=8.7u
XMI4 NA  NIN NI3 VSSA sg13_lv_nmos w=11u l=8.7u
XMI5 NI3 NIN NI4 VSSA sg13_lv_nmos w=11u l=8.7u
XMI6 NI4 NIN VSSA VSSA sg13_lv_nmos w=11u l=8.7u
XMI7 NA  NIN NI5 VSSA sg13_lv_nmos w=11u l=8.7u
XMI8 NI5 NIN NI6 VSSA sg13_lv_nmos w=11u l=8.7u
XMI9 NI6 NIN VSSA VSSA sg13_lv_nmos w=11u l=8.7u
XMO1 Y   NIN NO1 VSSA sg13_lv_nmos w=11u l=8.7u
XMO2 NO1 NIN NO2 VSSA sg13_lv_nmos w=11u l=8.7u
XMO3 NO2 NIN VSSA VSSA sg13_lv_nmos w=11u l=8.7u
XMO4 Y   NIN NO3 VSSA sg13_lv_nmos w=11u l=8.7u
XMO5 NO3 NIN NO4 VSSA sg13_lv_nmos w=11u l=8.7u
XMO6 NO4 NIN VSSA VSSA sg13_lv_nmos w=11u l=8.7u
XMO7 Y   NIN NO5 VSSA sg13_lv_nmos w=11u l=8.7u
XMO8 NO5 NIN NO6 VSSA sg13_lv_nmos w=11u l=8.7u
XMO9 NO6 NIN VSSA VSSA sg13_lv_nmos w=11u l=8.7u

* WRITE DUMMY CASCODE
* Takes the 80 uA whenever P is low
XMWD DD GWD X VDDA sg13_lv_pmos w=32u l=0.13u ng=4
XMDD DD DD VSSA VSSA sg13_lv_nmos w=40u l=0.13u ng=4  $ 0.41 V at 80 uA at tt, near a cell at mid-swing, so X steps less at the handover
XIWP PB P VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XIWN PB P VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
* driver output swings VGW..VDDA; the pull-up is kept weak so the dummy lets go after the cell cascode has taken over
XDWP GWD PB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XDWN GWD PB VGW VSSA sg13_lv_nmos w=8u l=0.13u

* X REGULATION AMPLIFIER
* Holds X on unit 33's drain through whichever write cascode conducts: its output VGW is
* the low level of every write cascode gate.
XMAB NAB VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2  $ one unit, 2.5 uA
XMABN NAB NAB VSSA VSSA sg13_lv_nmos w=4u l=2u  $ diode for the amplifier sinks
XMA5 T1 NAB VSSA VSSA sg13_lv_nmos w=8u l=2u ng=2  $ 5 uA tail
XMA1 O1 U33 T1 VSSA sg13_lv_nmos w=20u l=0.5u ng=4  $ 10 um2 each, 1.2 mV of VT spread; X 1 mV off costs 0.06% of unit current
XMA2 D2 X T1 VSSA sg13_lv_nmos w=20u l=0.5u ng=4  $ short L keeps T1 low, so the pair stays saturated at ss_cold
XMA3 D2 D2 VDDA VDDA sg13_lv_pmos w=4u l=0.5u  $ mirror load, 2.5 uA
XMA4 O1 D2 VDDA VDDA sg13_lv_pmos w=4u l=0.5u  $ same VSG as XMA6 at 1/16 of its current, so no systematic offset
XMA6 VGW O1 VDDA VDDA sg13_lv_pmos w=64u l=0.5u ng=8  $ 40 uA, so VGW reaches 0.27 V at ss_cold and drives the 1 pF fast
XMA7 VGW NAB VSSA VSSA sg13_lv_nmos w=64u l=2u ng=16  $ 16 units of XMABN, 40 uA
XCL VGW VSSA cap_cmim w=26u l=26u  $ 1 pF holds the kick of a cascode gate to 34 mV; without it VGW jumped 0.2 V and the dummy let go early
XRZ O1 NZ VSSA rppd w=0.5u l=3u b=0  $ about 1/gm of XMA6, moves the right-half-plane zero out
XCC NZ VGW cap_cmim w=14u l=14u  $ 0.3 pF Miller, 25 MHz unity gain and 53 to 55 degrees with X in the loop
.ends
