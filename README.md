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

Every transistor bench simulates the whole converter, about 360 transistors in the five blocks and 120 more in the logic interface's 24 kit cells, in ngspice on one thread. The clocks force about 28 time points a nanosecond, and one device evaluation costs about 7 us, so a simulated microsecond costs minutes of CPU.

The gain, cells, sweep and power benches start from a short sequence: an 8 ns reset and a second build of the logic, build/rtl/hantic_ctrl_short.vvp (`make rtl`), whose startup clear lasts 16 cycles instead of 256. The operating point already holds the cells on VCLR, so the product's clear has nothing to do in a bench, and every event comes 512 ns earlier at the same phase of CLKTS. The bias does not move over the time removed. VBP, VBPC, VBNC, VREF and VRST at the first frame agreed within 0.1 uV between the two sequences (0.705986, 0.422242, 0.552643, 0.357942 and 0.357932 V at tt), and none moved by more than 0.03 uV over the first 550 ns of the product sequence. The convert bench keeps the product's reset and 256-cycle clear. It read the same five codes as before (96.0, 42.5, 60.0, 78.5 and 66.0) with the control model now given by the deck, in 411 CPU s for 1.54 us (267 s per us) at commit 5db458d.

We timed each bench once at tt without mismatch, before (commit 1565b93) and after (commit 5db458d) the short start, on 2026-12-22 with `signoff sim signoff/hantic.toml BENCH --corner tt --samples 0 -j 1`, three of our runs at a time on the 8-core machine beside other simulations. CPU time is the user and system time of the whole command (ngspice and the post), taken with `/usr/bin/time`, and wall time was within 3% of it:

| Bench | Simulated | CPU s | CPU s per us | Wall time |
|---|---|---|---|---|
| gain, before | 2.1 us | 734 | 349 | 12.3 min |
| gain, after | 1.588 us | 507 | 319 | 8.6 min |
| cells, before | 1.45 us | 508 | 350 | 8.5 min |
| cells, after | 0.938 us | 321 | 342 | 5.5 min |
| sweep, before | 3.35 us | 1133 | 338 | 19.2 min |
| sweep, after | 2.838 us | 806 | 284 | 13.5 min |
| power, before | 1.6 us | 470 | 294 | 7.9 min |
| power, after | 1.088 us | 298 | 274 | 5.0 min |

The figures moved by no more than the integration noise of today's time step, which is about 0.015 LSB on one unrounded code (a shifted write landed on another sequence of time points):

| Figure | Before | After |
|---|---|---|
| gain lsb_ps | 63.7541 | 63.7639 |
| gain pedestal_codes | 6.6185 | 6.6330 |
| gain testmode_error_lsb | 0.2410 | 0.2314 |
| gain testmode_difference | 62.5 | 62.5 |
| gain conversion_ns | 222.238 | 222.237 |
| cells spread_lsb | 0.3174 | 0.3020 |
| cells integer_spread_lsb | 0.5 | 0.0 |
| sweep inl_lsb | 0.0247 | 0.0175 |
| sweep lsb_ps | 63.7979 | 63.8039 |
| sweep integer_inl_lsb | 0.1390 | 0.1388 |
| power analog_mw | 0.2025 | 0.2025 |
| power logic_mw | 0.008279 | 0.008278 |

The integer spread of the cells changed because cell 3's unrounded code (70.778 before, 70.793 after) lies close to a half-code boundary.

We also tried a looser time step on the gain bench after the change, with `set xtrtol=N` ahead of `run`, against the run above at the trtol of 1 that d_cosim forces. No setting kept the codes within 0.02 LSB and the LSB within 0.05 ps of that run, so the benches keep trtol at 1. Each trial was one run at tt without mismatch, at commit 5db458d with the line added, on 2026-12-22:

| xtrtol | CPU s | lsb_ps | pedestal_codes | Unrounded codes (2.2, 4.0, 5.8 ns; test 2 and 6 ns) | testmode_error_lsb | conversion_ns |
|---|---|---|---|---|---|---|
| none (trtol 1) | 507 | 63.7639 | 6.6330 | 41.131, 69.441, 97.589; 35.515, 98.235 | 0.2314 | 222.237 |
| 2 | 457 | 63.7562 | 6.6817 | 41.184, 69.510, 97.649; 35.532, 98.272 | 0.2390 | 222.239 |
| 3 | 381 | 63.6821 | 6.6408 | 41.183, 69.542, 97.714; 35.607, 98.326 | 0.1880 | 222.243 |
| 7 | 313 | 63.5800 | 6.5202 | 41.118, 69.439, 97.739; 35.453, 98.397 | 0.0871 | 222.266 |

At xtrtol 2 the LSB held, but every code rose by 0.02 to 0.07 LSB. At 3 and 7 the LSB fell by 0.08 and 0.18 ps and the test-mode difference became 63.0 codes instead of 62.5.

The earlier CI run, eight runs at a time on 8 cores of a busier machine, ran the whole-converter benches at 580 to 780 s per us, about twice the rates above. The whole CI took 78 minutes of wall time (520 CPU minutes) in that run, and 58 minutes alone in the clean-clone run of commit da1385f. The aim is 30 minutes and the hard limit 120.
