# HANTIC

HANTIC is a time-to-charge interval converter for the packet-timestamp unit of an Ethernet switch on IHP SG13G2. It measures the interval between a port's frame-start edge and the 250 MHz timestamp clock with a 62.5 ps LSB, which gives the coarse counter sub-clock precision.

A current I charges one of four cap_cmim storage cells for the length of the interval. The cell is later run down by I/32 while the 500 MHz counter clock is counted, until a comparator sees the cell back at its start level. The LSB is Tcnt × (I/32) / I = 2 ns / 32, so it is set by a current ratio, and neither the capacitor nor the absolute current enters it. Four cells let frames arrive while an earlier one is still being read. Every analog block is hand-written SPICE on sg13_lv devices and the kit's cap_cmim, and the control logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim.

```
  IREF -> [hantic_bias] --VBP,VBPC--> [hantic_isrc] 32 units --X--> write cascodes --+
                |         --VBNC----->     unit 33 -> NMOS 1:1 --Y--> read cascodes -+
                |--VREF (quiet)-------------------------------------+                |
                |--VRST (armed cell only)-------------+             |       [hantic_array]
                |--VCLR (takes reset charge)----------+             |       4 x 1.8 pF cells
  FRAME, CLKTS, CLKCNT, WRST -> [hantic_wgen] --P, TAKEN--> isrc, array            |
                                                                    +--[hantic_cmp]<-RBUS
  hantic_ctrl (SystemVerilog, d_cosim) <-- CMP, P, TAKEN, FRAME            |
        --> ARM WRST WSEL CLR RSEL RUN BRST TMODE TSTART TSTOP   CMP -------+
        --> code[8:0] (half-code bit), cell[1:0], valid, lost, timeout, test flags, stop
```

## Results

RESULTS_TABLE

## Running it

The main job, the whole converter on transistors at the typical corner, printing each conversion's interval, cell, unrounded and integer code:

    make convert

The tests, which CI runs (pytest on the measurement code, then `signoff run` on every configuration in signoff/):

    make test

`signoff` is a tool that the project needs; it is installed on the machine and is not part of this repository. It judges the benches against the specification's limits over corners and mismatch, and its last line is its verdict. Only SIGNOFF PASS is signed off. Until then it ends SIGNOFF OPEN, and signoff/pending lists every row and part that is not met or not built yet, with its reason and best figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: hantic_bias, hantic_isrc, hantic_array, hantic_cmp, hantic_wgen, and hantic_core, which connects them |
| rtl/ | hantic_ctrl and its d_cosim wrapper, built with Icarus by `make rtl` |
| benches/ | ngspice decks, the shared whole-converter harness and the logic interface (bridges and kit standard cells) |
| post/ | measurement code (numpy) that reads what a deck wrote and prints figures |
| sizing/ | gm/ID and inverter delay tables from ngspice sweeps (`make sizing`) |
| tests/ | pytest tests of the measurement code, and the Icarus bench of the logic |
| signoff/ | the configuration, the locked limits (an equal copy), and the pending list |
| doc/ | the design review table and the design notes |

## Speed

Every transistor bench simulates the whole converter, about 560 devices with the logic interface's kit cells, in ngspice on one thread. The clocks force about 25 time points a nanosecond, and one device evaluation costs about 7 us, so a simulated microsecond costs minutes of CPU.

SPEED_TABLE
