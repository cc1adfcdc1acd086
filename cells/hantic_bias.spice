.subckt hantic_bias VDDA VSSA IREF VBP VBPC VBNC VBCMP VREF VRST VCLR VRD

* REFERENCE DIODES
* Four unit sinks in parallel under a stacked diode. Every NMOS sink below is one
* unit of w=8u l=8u at IREF/4 on G1. These devices gain about 10% of current from
* 0.3 V to 0.7 V of VDS, so the VBP sink is cascoded from IREF and sees exactly the
* diode's VDS.
XMNRK IREF IREF G1 VSSA sg13_lv_nmos w=32u l=2u ng=4
XMNREF G1 G1 VSSA VSSA sg13_lv_nmos w=32u l=8u ng=4

* UNIT GATE VBP
* replica of a current-source unit and its cascode, so the replica sees the units' VSD
XMNBK VBP IREF NBPS VSSA sg13_lv_nmos w=8u l=2u ng=1
XMNBP NBPS G1 VSSA VSSA sg13_lv_nmos w=8u l=8u ng=1
XMPU NBP VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMPUC VBP VBPC NBP VDDA sg13_lv_pmos w=1u l=0.13u

* PMOS CASCODE GATE VBPC
* The units' VSD is the drop across XRPC and the triode device (0.18 V at ss_cold, 0.22 V at
* tt, 0.24 to 0.26 V at ff and 85 C). A triode device alone (3u) gave 0.31 V at ff and hot, which
* left the write cascode 0.14 V at the top of a full-scale write; the resistor's share does
* not grow with temperature. One unit of current, since VBPC drives only unit 33's cascode
* and the replica gates.
XMNBC VBPC G1 VSSA VSSA sg13_lv_nmos w=8u l=8u ng=1
XRPC VDDA NBR VSSA rppd w=0.5u l=108u b=0
XMPCT NBC VBPC NBR VDDA sg13_lv_pmos w=16u l=8u ng=1
XMPCB VBPC VBPC NBC VDDA sg13_lv_pmos w=1u l=0.13u
* 1 pF to VDDA keeps a 0.3 fC kick under 0.3 mV, and a mV on VBPC moves the sink by 0.02%
XCBPC VDDA VBPC cap_cmim w=26u l=26u

* NMOS CASCODE GATE VBNC
* Self-cascode replica of a read cascode at 2.5 uA; the triode device sets the
* sink mirror's VDS (0.17 V at ss_cold).
XMPNC NPNC VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMPNK VBNC VBPC NPNC VDDA sg13_lv_pmos w=1u l=0.13u
XMNCB VBNC VBNC NNC VSSA sg13_lv_nmos w=2u l=0.5u
XMNCT NNC VBNC VSSA VSSA sg13_lv_nmos w=0.6u l=4u
* Only fixed gates load it (the read cascode and the sink's input cascode), so no read
* kicks it. The 1.9 pF dates from when the read cascodes' gates switched on it.
XCBNC VBNC VSSA cap_cmim w=36u l=36u

* COMPARATOR TAIL BIAS
* one tail unit of the comparator at 2.5 uA
XMNCM VBCMP G1 VSSA VSSA sg13_lv_nmos w=8u l=8u ng=1
XMPCM VBCMP VBCMP VDDA VDDA sg13_lv_pmos w=6u l=1u
* the tail's drain takes 1 to 3 fC a read, 1.3 mV on 1 pF and recovered before the decision
XCCMP VDDA VBCMP cap_cmim w=26u l=26u

* VREF AND VRST
* Iu into rppd sets VR0 (0.35 V at tt). A diode above it lifts VGR by one VGS, and two
* followers at the diode's current density bring VREF and VRST back to VR0. They sit
* 14 mV above it because the diode sees less VDS than the followers.
XMPR NPR VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMPRK VGR VBPC NPR VDDA sg13_lv_pmos w=1u l=0.13u
XMNR VGR VGR VR0 VSSA sg13_lv_nmos w=20u l=2u ng=2
XRR VR0 VSSA VSSA rppd w=0.5u l=272u b=0
XCR0 VR0 VSSA cap_cmim w=40u l=40u
XCGR VGR VSSA cap_cmim w=26u l=26u
* VRST's follower is one diode's size, 40 um2. VREF's is eight at eight times the current, the
* same density, so it recovers from each read in tens of ns; at 2.5 uA it sat 0.5 mV low after
* a full-scale read at ff_hot.
XMNF1 VDDA VGR VREF VSSA sg13_lv_nmos w=160u l=2u ng=16
XMNS1 VREF G1 VSSA VSSA sg13_lv_nmos w=64u l=8u ng=8
XMNF2 VDDA VGR VRST VSSA sg13_lv_nmos w=20u l=2u ng=2
XMNS2 VRST G1 VSSA VSSA sg13_lv_nmos w=8u l=8u ng=1
* VREF takes 4 to 7 fC from the comparator as a cell is connected and about 8 fC over the
* rundown, so 10 pF leaves 0.13 to 0.35 mV at the decision. Kept: 1.5 pF let the kick
* (2 to 4 mV) decay by the shortest decision, but the rundown current then held VREF 1 mV
* low, and the cells' spread grew by 0.02 to 0.05 LSB and the bend by 0.03 LSB.
XCREF1 VREF VSSA cap_cmim w=58u l=58u
XCREF2 VREF VSSA cap_cmim w=58u l=58u
* VRST carries the armed cell and must hold its level at P, which can come at any time.
* Each CLR edge couples 4.3 fC into it (3.6 fF in the array wiring), so VRST and the cell
* together need 18 pF to keep that under 0.24 mV, 0.1 LSB at ss_cold.
XCRST1 VRST VSSA cap_cmim w=58u l=58u
XCRST2 VRST VSSA cap_cmim w=58u l=58u
XCRST3 VRST VSSA cap_cmim w=58u l=58u
XCRST4 VRST VSSA cap_cmim w=58u l=58u

* VCLR
* Own diode and resistor, so the follower's gate, which moves with VCLR while a
* cell is cleared, cannot reach VREF or VRST.
XMPC NPC VBP VDDA VDDA sg13_lv_pmos w=19u l=8u ng=2
XMPCK VGC VBPC NPC VDDA sg13_lv_pmos w=1u l=0.13u
XMNDC VGC VGC VC0 VSSA sg13_lv_nmos w=20u l=2u ng=2
XRRC VC0 VSSA VSSA rppd w=0.5u l=272u b=0
XCC0 VC0 VSSA cap_cmim w=40u l=40u
XCGC VGC VSSA cap_cmim w=36u l=36u
* five times the diode at five times its current
XMNFC VDDA VGC VCLR VSSA sg13_lv_nmos w=100u l=2u ng=10
XMNSC VCLR G1 VSSA VSSA sg13_lv_nmos w=40u l=8u ng=5
* A freed cell brings 47 fC (26 mV below VREF) and a cell after a timeout 0.65 pC. The
* follower (375 uS) restores VCLR faster on a small capacitor: 2.4 pF is back within 1.2 mV
* at the end of a 16-cycle clear (1.9 mV on 10 pF), and 128 ns after a timeout both end
* 2.1 mV high on the slow tail of VC0.
XCCLR VCLR VSSA cap_cmim w=40u l=40u

* VRD
* R waits here while no cell is read. At w=20u l=1u it rests R 3 mV under VREF at tt; a
* w=5u l=0.5u follower rested it 84 mV under, and the read cascode sat in triode between reads.
XMNFD VDDA VGC VRD VSSA sg13_lv_nmos w=20u l=1u
XMNSD VRD G1 VSSA VSSA sg13_lv_nmos w=8u l=8u ng=1

* WIRE ESTIMATES
CWBP VBP VSSA 50f
CWBPC VBPC VSSA 50f
CWBNC VBNC VSSA 50f
CWREF VREF VSSA 30f
.ends
