.subckt hantic_cmp VDDA VSSA VBCMP INP INN OUT

* INPUT STAGE
* six tail units of the bias block's VBCMP diode, 15 uA
XMT CS VBCMP VDDA VDDA sg13_lv_pmos w=36u l=1u ng=6
* 10 um2 each for 3 mV of pair offset at 3 sigma; bulk on CS in its own n-well
XM1 A INP CS CS sg13_lv_pmos w=10u l=1u ng=2
XM2 B INN CS CS sg13_lv_pmos w=10u l=1u ng=2
* Mirror on the INN side, so A falls while INP is above INN. Kept small because
* the gate capacitance on A and B sets the delay on a slow ramp.
XM3 B B VSSA VSSA sg13_lv_nmos w=1.9u l=1u
XM4 A B VSSA VSSA sg13_lv_nmos w=1.9u l=1u

* OUTPUT STAGE
* same W/L and current as XM3, so A = B at the trip point
XM5 OUT A VSSA VSSA sg13_lv_nmos w=1.9u l=1u
XM6 OUT VBCMP VDDA VDDA sg13_lv_pmos w=18u l=1u ng=3

* WIRE ESTIMATES
CWA A VSSA 2f
CWO OUT VSSA 5f
.ends
