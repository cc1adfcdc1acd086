.subckt hantic_cmp VDDA VSSA VBCMP INP INN OUT

* INPUT STAGE
* seven tail units of the bias block's VBCMP diode, 20 uA
XMT CS VBCMP VDDA VDDA sg13_lv_pmos w=42u l=1u ng=7
* 20 um2 each for 2.1 mV of pair offset at 3 sigma; bulk on CS in its own n-well.
* L is 0.5 um because at 1 um the slower channel and the lower gm/ID added 0.3 ns
* to the delay and 0.35 mV to the offset sigma of the whole comparator.
XM1 P1 INP CS CS sg13_lv_pmos w=40u l=0.5u ng=8
XM2 P2 INN CS CS sg13_lv_pmos w=40u l=0.5u ng=8
* Cascodes with their gates on VSSA keep the pair's 20 fF of drain off A and B.
* P1 and P2 sit one VSG above ground (0.62 V at ss_cold), inside the pair's saturation.
XMC1 A VSSA P1 P1 sg13_lv_pmos w=2u l=0.13u
XMC2 B VSSA P2 P2 sg13_lv_pmos w=2u l=0.13u
* 30 kohm, 0.29 V at 10 uA, which leaves the next tail 0.24 V at ss_cold; gain 6 to 7
XRA A VSSA VSSA rppd w=0.5u l=57.8u b=0
XRB B VSSA VSSA rppd w=0.5u l=57.8u b=0

* SECOND STAGE
* five tail units, 14 uA
XMT2 CS2 VBCMP VDDA VDDA sg13_lv_pmos w=30u l=1u ng=5
* 0.75 um2, so its offset through the first stage's gain stays under the input pair's
XM3 C A CS2 CS2 sg13_lv_pmos w=3u l=0.25u
XM4 D B CS2 CS2 sg13_lv_pmos w=3u l=0.25u
* 42 kohm, 0.29 V at 7 uA; gain 3.5
XRC C VSSA VSSA rppd w=0.5u l=81u b=0
XRD D VSSA VSSA rppd w=0.5u l=81u b=0

* THIRD STAGE
* four tail units, 11 uA
XMT3 CS3 VBCMP VDDA VDDA sg13_lv_pmos w=24u l=1u ng=4
* short and narrow, because their gate-drain capacitance is multiplied by the gain onto C and D
XM5 E C CS3 CS3 sg13_lv_pmos w=1u l=0.13u
XM6 F D CS3 CS3 sg13_lv_pmos w=1u l=0.13u
* 1 um2 each for matching; their gates sit on the low-impedance diode node F
XM7 F F VSSA VSSA sg13_lv_nmos w=1u l=1u
XM8 E F VSSA VSSA sg13_lv_nmos w=1u l=1u

* OUTPUT STAGE
* XM9 and XM11 match, so OUT switches where E equals F at every corner. Each
* branch takes 2 uA at the trip point at tt, and OUT swings rail to rail.
XM9 OUT E VSSA VSSA sg13_lv_nmos w=0.5u l=0.18u
XM10 OUT G VDDA VDDA sg13_lv_pmos w=1u l=0.25u
XM11 G F VSSA VSSA sg13_lv_nmos w=0.5u l=0.18u
XM12 G G VDDA VDDA sg13_lv_pmos w=1u l=0.25u

* WIRE ESTIMATES
CWA A VSSA 1f
CWB B VSSA 1f
CWC C VSSA 1f
CWD D VSSA 1f
CWE E VSSA 1f
CWO OUT VSSA 5f
.ends
