.subckt hantic_cmp VDDA VSSA VBCMP INP INN OUT

* INPUT STAGE
* seven tail units of the bias block's VBCMP diode, 20 uA
XMT CS VBCMP VDDA VDDA sg13_lv_pmos w=42u l=1u ng=7
* 20 um2 each for 2.1 mV of pair offset at 3 sigma; bulk on CS in its own n-well.
* L is 0.5 um because at 1 um the slower channel and the lower gm/ID added delay and offset.
XM1 P1 INP CS CS sg13_lv_pmos w=40u l=0.5u ng=8
XM2 P2 INN CS CS sg13_lv_pmos w=40u l=0.5u ng=8
* Cascodes with their gates on VSSA keep the pair's 20 fF of drain off A and B.
* P1 and P2 sit one VSG above ground (0.62 V at ss_cold), inside the pair's saturation.
XMC1 A VSSA P1 P1 sg13_lv_pmos w=2u l=0.13u
XMC2 B VSSA P2 P2 sg13_lv_pmos w=2u l=0.13u
* 30 kohm, 0.29 V at 10 uA, which leaves the second tail 0.19 V at ss_cold; gain 6
XRA A VSSA VSSA rppd w=0.5u l=57.8u b=0
XRB B VSSA VSSA rppd w=0.5u l=57.8u b=0

* SECOND STAGE
* Nine tail units, 22 uA. Ten were 0.2 to 0.3 ns faster but took 47 uW at ss_cold.
XMT2 CS2 VBCMP VDDA VDDA sg13_lv_pmos w=54u l=1u ng=9
* 0.75 um2 for matching behind the first stage's gain. Kept narrow, because XM4's
* gate-drain capacitance is multiplied by the gain of E onto B; w=2u l=0.4u was 0.1 to 0.2 ns slower.
XM3 F A CS2 CS2 sg13_lv_pmos w=3u l=0.25u
XM4 E B CS2 CS2 sg13_lv_pmos w=3u l=0.25u
* 4 um2 each, long and in strong inversion so that their offset stays small against
* the pair's gm. F rests at 0.47 to 0.53 V, which leaves XM3 and XM4 in saturation.
XM7 F F VSSA VSSA sg13_lv_nmos w=2u l=2u
XM8 E F VSSA VSSA sg13_lv_nmos w=2u l=2u

* OUTPUT INVERTER
* E, the only high-impedance node, rests near VSSA and rises at most to CS2 (0.75 V at
* ff_hot), so the PMOS still sees 0.57 V of VSG there. It is kept weak so that OUT reaches
* ground. The NMOS at l=0.5u follows the mirror's threshold over the corners, so OUT
* switches 0.3 to 0.75 mV ahead of the crossing at every corner.
XMN OUT E VSSA VSSA sg13_lv_nmos w=0.5u l=0.5u
XMP OUT E VDDA VDDA sg13_lv_pmos w=0.15u l=0.25u

* WIRE ESTIMATES
CWA A VSSA 1f
CWB B VSSA 1f
CWE E VSSA 1f
CWO OUT VSSA 5f
.ends
