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

Every figure below comes from one run: the clean-clone CI run of commit bda7877 on 2026-12-21 (`bash .ci/run`, which runs `signoff run signoff/hantic.toml`). All are on the schematic (transistors with estimated wire loads), none yet from the model or an extracted layout. Rows with mismatch give the range over three fixed-seed samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| LSB (gain) | 61.25 to 63.75 ps | 63.50 to 63.95 | 63.79 to 64.27 | 64.47 to 64.91 | unmet, pending |
| Cell spread (cells) | at most 1 LSB | 0.60 to 0.78 | 0.56 to 1.16 | 0.33 to 0.85 | unmet at ss_cold, pending |
| INL, 2.15 to 5.85 ns (sweep) | at most 1 LSB | 0.021 to 0.026 | | | met |
| Metastable window (meta) | at most 15 ps | 3e-8 ps | 0.012 ps | 4e-13 ps, extrapolated | met |
| Decision offset D (meta) | budget 100 ps | 72 ps | 112 ps | 54 ps | over budget at ss_cold |
| Full-scale conversion (gain) | at most 250 ns | 222.3 to 224.2 | 228.2 to 230.2 | 218.1 to 220.1 | met |
| Test-mode difference (gain) | at most 1 LSB | 0.01 to 0.17 | 0.21 to 0.59 | 0.04 to 0.25 | met |
| Analog power at 1 MS/s (power) | at most 0.5 mW | 0.203 mW | | | met |
| Whole converter, five frames (convert) | at most 2 LSB | 0.46 | 0.86 | 0.86 | met |
| Logic outputs unknown after reset (logic) | 0 | 0 | | | met |
| Single-shot noise, .noise estimate (noise, stretch) | at most 0.4 LSB | 0.119 | 0.114 | 0.125 | met |
| Model INL, model agreement, logic bench around the model, flow | | | | | not built yet, pending |
| DNL from code density (model, stretch) | at most 0.2 LSB | | | | not built yet |

The convert bench writes frames of 5.7, 2.3, 3.4 and 4.6 ns into the four cells while cell 0 is still being read, and a fifth of 3.8 ns into cell 0 soon after it is freed and armed again. Its figure is the worst distance of the integer codes from a line of 16 codes/ns with a free offset. At tt the codes were 96.0, 42.5, 60.0, 78.5 and 66.0, with no code before the first frame. The meta window is femtoseconds because the synchroniser regenerates with a time constant of 27 to 98 ps. signoff/pending lists every row and part that is still open, with its reason.

## Running it

The main job, the whole converter on transistors at the typical corner, printing each conversion's interval, cell, unrounded and integer code:

    make convert

The tests, which CI runs (pytest on the measurement code, the Icarus benches of the logic, then `signoff run` on every configuration in signoff/):

    make test

The comparator's block bench (delay on two rundown ramps, offset, recovery, power, and the bias voltages) runs alone with `signoff sim signoff/hantic.toml cmp --corner tt`. Its offset spread over 30 copies needs mismatch, so it runs with samples: `signoff sim signoff/hantic.toml cmp_offset --corner tt --samples 2`. `make sizing` rebuilds the gm/ID and inverter delay tables.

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

Every transistor bench simulates the whole converter, about 360 transistors in the five blocks and 120 more in the logic interface's 24 kit cells, in ngspice on one thread. The clocks force about 25 time points a nanosecond, and one device evaluation costs about 7 us, so a simulated microsecond costs minutes of CPU.

Seconds per simulated microsecond, from the same CI run. Each run is one ngspice thread, eight at a time on 8 cores, and the time is taken from its run folder's timestamps, which was within about 10% of its CPU time where both were read (the gain runs at tt):

| Bench | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain | 2.1 us | 740 | 750 | 780 |
| cells | 1.45 us | 720 | 740 | 690 |
| sweep | 3.35 us | 590 | | |
| convert | 1.54 us | 610 | 620 | 620 |
| power | 1.6 us | 580 | | |
| meta | 48 short runs | 115 s a run | 107 s a run | 107 s a run |

The whole CI took 78 minutes of wall time on 8 cores (520 CPU minutes) in that run, with one more simulation sharing the machine, and 58 minutes alone in the clean-clone run of commit da1385f, which gave the same figures and ended SIGNOFF OPEN. The aim is 30 minutes and the hard limit 120. A fifth to two fifths of each whole-converter run is the 512 ns start-up clear of the four cells after reset, which the logic keeps for a reset that finds the cells charged.
