.subckt hantic_logic VDDD VSSD CLKCNT RST_N HOLD HCELL1 HCELL0 TEST CMP P TAKEN FRAME WRST ARM TMODE TSTART TSTOP RUN BRST WSEL3 WSEL2 WSEL1 WSEL0 CLR3 CLR2 CLR1 CLR0 RSEL3 RSEL2 RSEL1 RSEL0 VALID CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CELL1 CELL0 TIMEOUT TFLAG TLONG STOP

* INPUT BUFFERS
XBCLK clk_b CLKCNT VDDD VSSD sg13g2_buf_1
XBCMP cmp_b CMP VDDD VSSD sg13g2_buf_1
XBP p_b P VDDD VSSD sg13g2_buf_1
XBTAKEN taken_b TAKEN VDDD VSSD sg13g2_buf_1
XBFRAME frame_b FRAME VDDD VSSD sg13g2_buf_1

* TO LOGIC
Aadc [clk_b RST_N HOLD HCELL1 HCELL0 TEST cmp_b p_b taken_b frame_b]
+ [d_clk d_rstn d_hold d_hcell1 d_hcell0 d_test d_cmp d_p d_taken d_frame] to_logic
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p

* CONTROL LOGIC
* The model hantic_ctrl is the d_cosim build, given by the including deck.
Actrl [d_clk d_rstn d_hold d_hcell1 d_hcell0 d_test d_cmp d_p d_taken d_frame]
+ [d_wrst_n d_arm d_tmode d_tstart d_tstop d_run d_brst_n d_wsel3 d_wsel2 d_wsel1 d_wsel0
+ d_clr3_n d_clr2_n d_clr1_n d_clr0_n d_rsel3 d_rsel2 d_rsel1 d_rsel0
+ d_valid d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_cell1 d_cell0 d_timeout d_tflag d_tlong d_stop
+ d_lost7 d_lost6 d_lost5 d_lost4 d_lost3 d_lost2 d_lost1 d_lost0] hantic_ctrl

* TO ANALOG BLOCKS
* Every control reaches its block through one kit inverter (sg13g2_inv_2). WRST, BRST and CLR
* leave the wrapper inverted and pass the plain bridge, so the operating point, which ngspice
* solves with every d_cosim output at 0, already holds the width generator, RBUS and the cells
* in reset. The other thirteen pass an inverting bridge, which keeps them low there.
Adac [d_wrst_n d_brst_n d_clr3_n d_clr2_n d_clr1_n d_clr0_n]
+ [a_wrst_n a_brst_n a_clr3_n a_clr2_n a_clr1_n a_clr0_n] to_analog
Adacn [d_arm d_tmode d_tstart d_tstop d_run d_wsel3 d_wsel2 d_wsel1 d_wsel0 d_rsel3 d_rsel2 d_rsel1 d_rsel0]
+ [a_arm_n a_tmode_n a_tstart_n a_tstop_n a_run_n a_wsel3_n a_wsel2_n a_wsel1_n a_wsel0_n
+ a_rsel3_n a_rsel2_n a_rsel1_n a_rsel0_n] to_analog_inverted
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=20p t_fall=20p
.model to_analog_inverted dac_bridge out_low={vddd} out_high=0 out_undef={vddd} t_rise=20p t_fall=20p

XOWRST WRST a_wrst_n VDDD VSSD sg13g2_inv_2
XOARM ARM a_arm_n VDDD VSSD sg13g2_inv_2
XOTMODE TMODE a_tmode_n VDDD VSSD sg13g2_inv_2
XOTSTART TSTART a_tstart_n VDDD VSSD sg13g2_inv_2
XOTSTOP TSTOP a_tstop_n VDDD VSSD sg13g2_inv_2
XORUN RUN a_run_n VDDD VSSD sg13g2_inv_2
XOBRST BRST a_brst_n VDDD VSSD sg13g2_inv_2
XOWSEL3 WSEL3 a_wsel3_n VDDD VSSD sg13g2_inv_2
XOWSEL2 WSEL2 a_wsel2_n VDDD VSSD sg13g2_inv_2
XOWSEL1 WSEL1 a_wsel1_n VDDD VSSD sg13g2_inv_2
XOWSEL0 WSEL0 a_wsel0_n VDDD VSSD sg13g2_inv_2
XOCLR3 CLR3 a_clr3_n VDDD VSSD sg13g2_inv_2
XOCLR2 CLR2 a_clr2_n VDDD VSSD sg13g2_inv_2
XOCLR1 CLR1 a_clr1_n VDDD VSSD sg13g2_inv_2
XOCLR0 CLR0 a_clr0_n VDDD VSSD sg13g2_inv_2
XORSEL3 RSEL3 a_rsel3_n VDDD VSSD sg13g2_inv_2
XORSEL2 RSEL2 a_rsel2_n VDDD VSSD sg13g2_inv_2
XORSEL1 RSEL1 a_rsel1_n VDDD VSSD sg13g2_inv_2
XORSEL0 RSEL0 a_rsel0_n VDDD VSSD sg13g2_inv_2

* OBSERVATION OUTPUTS
Aobs [d_valid d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_cell1 d_cell0 d_timeout d_tflag d_tlong d_stop]
+ [VALID CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ CELL1 CELL0 TIMEOUT TFLAG TLONG STOP] to_analog

.ends hantic_logic
