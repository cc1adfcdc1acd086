# Conversion control (hantic_ctrl)

hantic_ctrl runs on CLKCNT (500 MHz) and drives the write handshake with the width generator, the cell pointers, the rundown counter and the test launcher. Every output comes straight from a flip-flop. FRAME, TAKEN, P and CMP pass two flip-flops on the rising edge, and CMP also passes two on the falling edge for the half-code bit, and then one on the rising edge. RST_N is asserted asynchronously and released through two flip-flops. TEST, HOLD and HCELL are synchronised too.

## Operation

After reset all four cells sit on VCLR (CLR high) and WRST stays high for the 256-cycle startup clear. The first CLR falls 258 cycles after the first rising edge that sees RST_N high, and WSEL rises one cycle later. A free cell keeps CLR high until it is selected, and CLR always falls one cycle before WSEL, so a cell never sits on VCLR and VRST at once.

Write side:
- WSEL selects the next cell of the ring (HCELL in hold or test mode), and ARM rises 16 cycles later.
- WSEL falls 3 cycles after TAKEN is seen high, which is 5 to 6 cycles after TAKEN rises. ARM falls one cycle after WSEL.
- The next cell is selected once TAKEN is seen low. With no free cell WSEL stays low.

Read side:
- The oldest full cell is read. BRST falls, and one cycle later RSEL and RUN rise on the same edge.
- The counter stops on the first rising edge where the falling-edge CMP sample, retimed by one rising-edge flip-flop, is low. Samples of CMP taken in the first 4 cycles after RUN are ignored.
- The code, its cell and its flags are latched and VALID is high for exactly one cycle. They hold until the next VALID.
- RSEL and RUN fall and CLR rises on the same edge. The cell is cleared for 16 cycles (64 after a timeout) before it can be selected again.

## Code and latencies

The code is {count[7:0], half}. With tc the time from the CLKCNT edge that launched RUN to the CMP fall at the logic's input, in counter periods,

    code = floor(2 tc) + 5,   so   (code - 5)/2 <= tc < (code - 4)/2

The fixed latency is 2.5 cycles (5 half codes). The rising-edge flip-flop behind the falling-edge CMP samples adds one of them: without it the end of a run was decided from a falling-edge sample in half a period, and about 45 registers that it steers missed setup by 0.16 ns at the slow corner of the flow. Both CLKCNT and CMP pass one sg13g2_buf_1 inside hantic_logic, so tc can be taken from the crossings at the pins. The RUN pin itself moves about 0.2 ns after its clock edge (100 ps of d_cosim delay, the bridge and a sg13g2_buf_2). A run that reaches count 127 (TIMEOUT less one) gives code 511 with TIMEOUT high. Full scale is about 110 counts at the slowest corner, and a run held longer lets the sink pull the cell towards ground, which the sink mirror remembers for several hundred ns.

| Event | Timing |
|---|---|
| STOP | one cycle high, rising on the 3rd CLKCNT edge after the CLKTS edge that ended P (6 ns); a CLKTS register catches it on the 2nd CLKTS edge after that edge |
| Guard | a frame whose synchronised rise is seen on the 1st to 3rd edge after the edge that raised ARM is lost |
| TSTART | rises 4 cycles after ARM in test mode |
| TSTOP | 1 cycle (2 ns pulse) or 3 cycles (6 ns pulse) after TSTART |
| d_cosim output delay | 100 ps |

The guard is 3 cycles because a frame edge passes two synchroniser flip-flops and the edge register. A frame that reached the width generator before ARM did, and so was refused, is therefore seen at most 3 edges after ARM rose. A frame that raced ARM and was taken is seen in the same window. When TAKEN is seen within 2 cycles of a guarded frame, the conversion is discarded: the cell goes through the queue like a full cell but is cleared for 16 cycles instead of read, and gives no VALID.

LOST counts, saturating at 255, every synchronised frame rise that is not the one converted in the current ARM period. This covers frames while ARM is low, frames while TAKEN is high and guarded frames. Frames are ignored in test mode.

## Hold and test mode

With HOLD high both pointers stay on HCELL. Full cells written before HOLD rose are still read first. If the armed cell is not HCELL when HOLD rises (or when HCELL changes), its arming is aborted: ARM falls first, WSEL 4 cycles later, and the cell is cleared like a discarded one.

TEST is taken over only while ARM is low, and TMODE follows it then. In test mode the logic runs one pair into HCELL, a 2 ns pulse and then a 6 ns pulse, each read before the next is written. Both codes carry TFLAG, and TLONG marks the 6 ns one. The logic then idles until TEST falls, and the next rise runs a new pair. Mode changes should be made while no frame arrives, because a frame that races the abort's ARM fall lands in a cell that is then cleared.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | CLKCNT |
| rst_n | in | 1 | asynchronous reset, active low |
| hold, hcell | in | 1, 2 | hold mode and its cell |
| test | in | 1 | test mode request |
| cmp, p, taken, frame | in | 1 each | from the comparator, the width generator and the port |
| wrst | out | 1 | width generator reset |
| arm | out | 1 | width generator may take a frame |
| wsel, clr, rsel | out | 4 each | cell selects for write, clear and read |
| run, brst | out | 1 each | rundown sink on, RBUS clear |
| tmode, tstart, tstop | out | 1 each | test launcher |
| code, code_cell | out | 9, 2 | result and its cell (cell is a keyword) |
| valid, timeout, tflag, tlong | out | 1 each | one-cycle strobe and result flags |
| lost | out | 8 | lost frames, saturating |
| stop | out | 1 | end-of-interval strobe |

## Co-simulation

hantic_ctrl_cosim wraps the block for d_cosim with one input vector and two output vectors, in the pin order of benches/hantic_logic.spice. Icarus keeps the declared port order, so the vectors map in order, each with its highest bit on the first node. The outputs are split because the Icarus shim of d_cosim handles at most 32 bits a port: a change above bit 31 of a 33-bit port hangs the transient (seen here with ngspice 45).

`make rtl` builds build/rtl/hantic_ctrl.vvp, and build/rtl/hantic_ctrl_short.vvp with a 16-cycle startup clear (the wrapper's STARTUP parameter, set by rtl/rtl.mk) for the benches that start from the operating point. `make logic-test` runs the self-checking testbench (tests/rtl/tb_hantic_ctrl.sv, last line `failures = N`) and the reset test of the wrapper (tests/rtl/tb_hantic_ctrl_reset.sv, last line `unknowns = N`). Either target fails unless the figure is 0, and a bench that does not finish leaves no such line.
