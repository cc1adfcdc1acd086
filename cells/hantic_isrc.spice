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
XMC33 NG VBPC U33 VDDA sg13_lv_pmos w=1u l=0.13u

* NMOS 1:1 SINK MIRROR
* Each side is three strings of three w=11u l=8.7u devices: W 33u, L 26u, 860 um2,
* gm/ID 15 at 2.5 uA, 0.85% 3-sigma for the pair. Both sides see VDS = VBNC - VGS of a
* read cascode. NIN sits only 0.21 V up at ff and 85 C, so the input cascode cannot take
* the mirror gate from its own drain: there it kept 26 mV, sat in triode, and the sink ran
* 1.8% high. The follower lifts NG one VGS above NIN instead.
XMCI NG VBNC NA VSSA sg13_lv_nmos w=2u l=0.5u
XMLS VDDA NG NIN VSSA sg13_lv_nmos w=8u l=8u  $ long and wide for a low VGS, so XMC33 keeps about 0.2 V at ss_cold
XMLB NIN NAB VSSA VSSA sg13_lv_nmos w=6u l=2u  $ 3.75 uA, so the follower's pole on the mirror gates stays well above the crossover
* NG is the loop's integrating node and NIN (about 17 pF of gates) its second pole; the
* zero from XRNG gives 69 to 77 degrees over the corners and crossings (mirror bench)
XRNG NG NGZ VSSA rppd w=0.5u l=100u b=0
XCNG NGZ VSSA cap_cmim w=60u l=60u  $ 5.4 pF; the 2.9 pF first tried had 45 degrees at ss_cold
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
* driver output swings VGLD..VDDA; the pull-up is kept weak so the dummy lets go after the cell cascode has taken over
XDWP GWD PB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XDWN GWD PB VGLD VSSA sg13_lv_nmos w=8u l=0.13u

* DUMMY GATE PRE-RAIL
* The dummy's gate brings 40 fC down from VDDA as P falls. VGLD takes it onto VGPD, and is
* handed to VGW only once P and PD are both low, so the light VGW sees a few fC per edge.
* XRGP ties VGPD back to VGW. It has no switch: the dummy's charge comes at the end of a write
* and drains into VGW while only the dummy conducts, and a switch that opened as P rose put
* its own charge on VGW at the start of the write.
XPDAP PD1 P VDDA VDDA sg13_lv_pmos w=0.6u l=0.3u
XPDAN PD1 P VSSA VSSA sg13_lv_nmos w=0.3u l=0.3u
XPDBP PD2 PD1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.3u
XPDBN PD2 PD1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.3u
XPDCP PD3 PD2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.3u
XPDCN PD3 PD2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.3u
XPDDP PD PD3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.3u  $ PD follows P by 0.6 to 1.2 ns on the drawn blocks, once the gate has about settled
XPDDN PD PD3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.3u
XGOP1 OPA P VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XGOP2 OPD PD OPA VDDA sg13_lv_pmos w=1.2u l=0.13u
XGON1 OPD P VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XGON2 OPD PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XGOP NOPD OPD VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XGON NOPD OPD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XSDP VGLD NOPD VGPD VSSA sg13_lv_nmos w=8u l=0.13u
XSDW VGLD OPD VGW VSSA sg13_lv_nmos w=4u l=0.13u  $ at 2u the switch's kick on VGW moved the LSB by up to 1.6% and bent it by 0.3 LSB
XRGP VGPD VGW VSSA rppd w=0.5u l=6u b=0  $ 10 ns with XCGP, so VGPD has settled before the next write
XCGP VGPD VSSA cap_cmim w=36u l=36u  $ 2 pF, the gate's charge lifts it 20 mV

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
XMA6 VGW O1 VDDA VDDA sg13_lv_pmos w=64u l=0.5u ng=8  $ 40 uA, so VGW reaches 0.27 V at ss_cold
XMA7 VGW NAB VSSA VSSA sg13_lv_nmos w=64u l=2u ng=16  $ 16 units of XMABN, 40 uA
XRZ O1 NZ VSSA rppd w=0.5u l=3u b=0  $ about 1/gm of XMA6, moves the right-half-plane zero out
* No load capacitor: the gate pre-rails keep the steering charge off VGW, so the loop can
* settle X within 2 ns of a write's start. With 1 pF and 0.3 pF of Miller it had 26 MHz,
* and X was still falling from the gate's kick at the end of a 6 ns write.
XCC NZ VGW cap_cmim w=8u l=8u  $ 0.1 pF, 29 to 47 MHz unity gain and 47 to 54 degrees with X in the loop

* WRITE FEEDFORWARD
* The cascode needs VSG to grow as the cell rises, so VGW must ramp down through a write.
* The loop alone lagged that ramp, and X climbed about 1 mV/ns. An eighth of a unit moves
* from D2 to O1 while P is high, which ramps VGW at about the rate the cascode needs. D2 and
* O1 rest at the same level, so the steering charge is small.
XFF FS VBP VDDA VDDA sg13_lv_pmos w=2.4u l=8u
XFS1 O1 PB FS VDDA sg13_lv_pmos w=0.3u l=0.13u
XFS2 D2 P FS VDDA sg13_lv_pmos w=0.3u l=0.13u
.ends
