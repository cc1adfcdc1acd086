# HANTIC

HANTIC is a time-to-charge interval converter for the packet-timestamp unit of an Ethernet switch on IHP SG13G2. It measures the interval between a port's frame-start edge and the 250 MHz timestamp clock with a 62.5 ps LSB, which gives the coarse counter sub-clock precision.

A current I charges one of four cap_cmim storage cells for the length of the interval. The cell is later run down by I/32 while the 500 MHz counter clock is counted, until a comparator sees the cell back at its start level. The LSB is Tcnt × (I/32) / I = 2 ns / 32, so it is set by a current ratio, and neither the capacitor nor the absolute current enters it. Four cells let frames arrive while an earlier one is still being read. The gain holds only if the 32 units see the same drain voltage as unit 33, which sets the sink, so an amplifier in the current source drives the gate of whichever write cascode conducts and holds their common drain X on unit 33's drain. Every analog block is hand-written SPICE on sg13_lv devices and the kit's cap_cmim, and the control logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim. The current source and the storage array are drawn with gdstk, and every bench simulates their extracted netlists.

```
  IREF -> [hantic_bias] --VBP,VBPC--> [hantic_isrc] 32 units --X--> write cascodes --+
                |                      |  amplifier holds X on unit 33's drain  |     |
                |                      |  --VGW--> gate of the conducting cascode+     |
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

The figures below come from the clean-clone CI run of commit 366fbd4 on 2026-12-22 (`bash .ci/run`, which runs `signoff run` on signoff/array.toml, signoff/hantic.toml and signoff/isrc.toml). Commit e5f846a after it changed only how many runs signoff makes at once (three), and its own clean-clone CI gave the times under Speed; the next commit sets it back to four. Every figure is on transistors, with the current source and the storage array extracted from their drawn layouts and the bias, comparator and width generator on their schematics with estimated wire loads. None comes from a model yet. Rows with mismatch give the range over three fixed-seed samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| LSB, whole converter (gain) | 61.25 to 63.75 ps | 62.00 to 62.26 | 62.75 to 62.92 | 62.74 to 62.84 | met |
| LSB, drawn current source (isrc, charge) | 61.25 to 63.75 ps | 62.00 to 62.33 | 62.63 to 62.85 | 62.81 to 62.87 | met |
| Cell spread (cells, per-cell charge and rundown) | at most 1 LSB | 0.38 to 0.83 | 0.61 to 1.10 | 0.43 to 0.77 | unmet, pending |
| Cell spread, drawn array (array, cellcharge) | at most 1 LSB | 0.40 to 0.72 | 0.56 to 1.19 | 0.45 to 0.77 | unmet, pending |
| INL, 2.15 to 5.85 ns (sweep) | at most 1 LSB | 0.07 to 0.11 | | | met |
| Metastable window (meta) | at most 15 ps | 3e-8 ps | 0.012 ps | 4e-13 ps, extrapolated | met |
| Decision offset D (meta) | budget 100 ps | 72 ps | 112 ps | 54 ps | over budget at ss_cold, inside the benches' 150 ps keep-out |
| Full-scale conversion (gain) | at most 250 ns | 226.4 | 232.3 to 232.4 | 220.3 | met |
| Test-mode difference (gain) | at most 1 LSB | 0.02 to 0.25 | 0.26 to 0.43 | 0.16 to 0.32 | met |
| Analog power at 1 MS/s (power) | at most 0.5 mW | 0.274 mW | | | met |
| Whole converter, five frames (convert) | at most 2 LSB | 0.86 | 0.34 | 0.46 | met |
| Logic outputs unknown after reset (logic) | 0 | 0 | | | met |
| Single-shot noise, .noise estimate (noise, stretch) | at most 0.4 LSB | 0.112 | 0.109 | 0.119 | met |
| Droop of the fourth cell of a full-scale burst (hold, own row) | at most 0.25 LSB | 0.110 | 0.107 | 0.088 | met |
| Phase margin of the X loop (xloop, own row) | at least 45 degrees | 53.8 | 55.0 | 52.8 | met |
| STOP and code from different decisions (races, stop_edge, own row) | 0 | 0 | | | met |
| Frames racing ARM with a wrong code (races, arm_race, own row) | 0 | 0 | | | met |
| Frame after a 16-cycle reset with four full cells (restart, own row) | at most 1 LSB | 0.50 | | | met |
| Frame after a read timed out with CMP held high (timeout, convert_timeout, own row) | at most 1 LSB | 0.0 | | | met |
| Model INL, model agreement, logic bench around the model, flow | | | | | not built yet, pending |
| DNL from code density (model, stretch) | at most 0.2 LSB | | | | not built yet |

The current source's own configuration ends SIGNOFF PASS. The converter's and the array's end SIGNOFF OPEN, on the cell spread and on the parts not built yet.

The convert bench writes frames of 5.7, 2.3, 3.4 and 4.6 ns into the four cells while cell 0 is still being read, and a fifth of 3.8 ns into cell 0 soon after it is freed and armed again. Its figure is the worst distance of the integer codes from a line of 16 codes/ns with a free offset. At tt the codes were 98.5, 43.0, 60.5, 80.0 and 67.0 (unrounded 98.33, 42.99, 60.77, 79.87 and 67.01), with no code before the first frame. The meta window is femtoseconds because the synchroniser regenerates with a time constant of 27 to 98 ps. The timeout bench holds CMP high through one read of the held cell, as a comparator that never trips would, and checks the next frame into that cell against one before. A run ends as a timeout at count 127, just above full scale, because a longer run leaves the sink mirror in triode and the next read 2 LSB off (design notes, "Sink mirror memory after a timeout").

The LSB holds to 1% at every corner, but not for the reason the plan gave. X is held within 1 mV of unit 33's drain at rest, but each write still starts with a 10 to 18 mV excursion that the 25 MHz loop has not removed when P ends, and the remaining gain error rests on how the loop settles. The cells read in the order they were written and read, by 0.6 to 0.8 LSB without mismatch, and mismatch took the spread past 1 LSB in one sample of three at ss_cold in this run (at every corner in the CI of c0ae733). doc/notes.rst gives both cases with their trials, doc/crossings.rst the four crossings run outside CI, and signoff/pending every row and part that is still open.

## Area

| Block | Area | How |
|---|---|---|
| hantic_isrc | 171.2 x 169.8 um (0.029 mm2) | drawn |
| hantic_array | 174.0 x 77.3 um (0.013 mm2) | drawn |
| hantic_bias | 0.030 mm2 of MIM (44 pF) and 2,000 um2 of gate, about 0.040 mm2 estimated | not drawn |
| hantic_cmp | 140 um2 of gate, 17 devices | not drawn |
| hantic_wgen | 112 small devices | not drawn |

The references take most of the area. Their decoupling (VRST 20 pF, VREF 10 pF, VCLR 2.4 pF, VBNC 1.9 pF, VBPC 1 pF) is sized from the charge each line takes per event and the instant at which it is used, in the design notes under "Bias decoupling".

## Running it

The main job, the whole converter on transistors at the typical corner, printing each conversion's interval, cell, unrounded and integer code:

    make convert

The tests, which CI runs (pytest on the measurement code, the Icarus benches of the logic, then `signoff run` on every configuration in signoff/):

    make test

The block benches run without the counter clock and the logic, with P, RUN and the selects from bench sources through kit buffers, so each takes a minute or two:

| Bench | Configuration | What it shows |
|---|---|---|
| charge | signoff/isrc.toml | three intervals into cell 0 and run down: LSB, bend, and X against unit 33's drain at rest and through the write |
| cellcharge | signoff/array.toml | one 4.1 ns interval into each cell, written back to back and read in order: the four codes and their spread |
| hold | signoff/hantic.toml | four full-scale intervals, the fourth cell read behind three rundowns: its droop |
| xloop | signoff/hantic.toml | loop gain, unity-gain frequency and phase margin of the X regulation amplifier |
| cmp | signoff/hantic.toml | the comparator's delay on two rundown ramps, offset, recovery, power, and the bias voltages |
| cmp_offset | signoff/hantic.toml | the comparator's offset spread over 30 copies (needs `--samples 2` or more) |

Each runs alone with `signoff sim CONFIG BENCH --corner tt`. `make layout` draws the current source and the array into build/layout, and `make layout-plots` renders doc/hantic_isrc.png and doc/hantic_array.png from them. `make -j4 crossings` runs each block's shortest bench at the four crossings of doc/crossings.rst, outside CI. `make sizing` rebuilds the gm/ID and inverter delay tables.

`signoff` is a tool that the project needs; it is installed on the machine and is not part of this repository. It judges the benches against the specification's limits over corners and mismatch, and its last line is its verdict. Only SIGNOFF PASS is signed off. Until then it ends SIGNOFF OPEN, and signoff/pending lists every row and part that is not met or not built yet, with its reason and best figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: hantic_bias, hantic_isrc, hantic_array, hantic_cmp, hantic_wgen, and hantic_core, which connects them |
| rtl/ | hantic_ctrl and its d_cosim wrapper, built with Icarus by `make rtl` |
| benches/ | ngspice decks, the shared whole-converter harness and the logic interface (bridges and kit standard cells) |
| post/ | measurement code (numpy) that reads what a deck wrote and prints figures |
| sizing/ | gm/ID and inverter delay tables from ngspice sweeps (`make sizing`) |
| tests/ | pytest tests of the measurement code, and the Icarus benches of the logic |
| layout/ | one gdstk script a drawn block (hantic_isrc, hantic_array) and their shared primitives |
| signoff/ | the three configurations, the locked limits (equal copies), and the pending list |
| crossings/ | the configuration of the four crossings run outside CI |
| tests/faults/ | the planted faults, each a patch that signoff applies to a copy |
| doc/ | the design review table, the design notes, the crossings, and the layout plots |

## Speed

Each run is one ngspice thread. `make signoff` lets signoff run four at a time (SIGNOFF_JOBS, at most the number of cores), and the three configurations run one after another (array, hantic, isrc), so their longest runs add up in wall time. A whole-converter bench simulates about 360 transistors in the five blocks (the drawn two extracted) and 120 more in the logic interface's 24 kit cells, with the clocks forcing about 28 time points a nanosecond. The block benches have no clocks and no logic.

Times per run in the clean-clone CI run of commit e5f846a on 2026-12-22, three runs at a time, from each run folder's timestamps (start of the run to its last file):

| Configuration | Bench | Runs | Simulated | Time per run | s per simulated us |
|---|---|---|---|---|---|
| array | cellcharge | 9 | 1.02 us | 68 to 85 s | 72 |
| hantic | gain | 9 | 1.27 us | 472 to 534 s | 393 |
| hantic | sweep | 3 | 2.22 us | 795 to 842 s | 366 |
| hantic | convert | 3 | 1.035 us | 376 to 428 s | 381 |
| hantic | restart | 1 | 1.625 us | 594 s | 366 |
| hantic | races | 1 | 1.04 us | 412 s | 396 |
| hantic | timeout | 1 | 0.885 us | 315 s | 356 |
| hantic | power | 1 | 0.5 us | 172 s | 344 |
| hantic | cells (cellcharge deck) | 9 | 1.02 us | 65 to 72 s | 67 |
| hantic | hold | 3 | 1.14 us | 81 to 82 s | 72 |
| hantic | meta | 3 | 48 short runs | 49 to 53 s | |
| hantic | noise, xloop, logic | 3, 3, 1 | | under 10 s | |
| hantic | fault_wgen (meta at three corners) | 3 | | 191 s in all | |
| isrc | charge | 9 | 0.76 us | 51 to 68 s | 77 |

That CI took 70.1 minutes of wall time and 200.6 CPU minutes (user and system, from `/usr/bin/time`). The run of 366fbd4 before it, four at a time, took 55.6 minutes and 200.9 CPU minutes, with times per run that differed by 14% at most and by under 4% for gain, sweep, convert and races, so three at once saved no CPU time and signoff runs four at once again. Both are over the aims of 25 minutes and 160 CPU minutes, and 0.6 to 0.9 CPU minutes over the limit of 200, which stands in signoff/pending as ci_time. The whole-converter benches take 160 of the 200 minutes, gain alone 75.

The gain, sweep, convert, power and races benches start from a short sequence: an 8 ns reset and a second build of the logic, build/rtl/hantic_ctrl_short.vvp (`make rtl`), whose start-up clear lasts 16 cycles instead of 256. The operating point already holds the cells on VCLR, so the product's clear has nothing to do in a bench, and every event comes 512 ns earlier at the same phase of CLKTS. VBP, VBPC, VBNC, VREF and VRST at the first frame agreed within 0.1 uV between the two sequences. The restart bench keeps the product's reset and 256-cycle clear, because that sequence is what it checks.

Each bench was timed once at tt without mismatch before (commit 1565b93) and after (commit 5db458d) the short start, on the first cut's circuit, with `signoff sim signoff/hantic.toml BENCH --corner tt --samples 0 -j 1`, three runs at a time. CPU time is the user and system time of the whole command, from `/usr/bin/time`:

| Bench | Simulated | CPU s | CPU s per us |
|---|---|---|---|
| gain, before | 2.1 us | 734 | 349 |
| gain, after | 1.588 us | 507 | 319 |
| sweep, before | 3.35 us | 1133 | 338 |
| sweep, after | 2.838 us | 806 | 284 |
| power, before | 1.6 us | 470 | 294 |
| power, after | 1.088 us | 298 | 274 |

The figures moved by no more than about 0.015 LSB on one unrounded code, which is the integration noise of the time step. A looser time step was tried on the gain bench with `set xtrtol=N` ahead of `run`, against the trtol of 1 that d_cosim forces. At xtrtol 2 the run was 10% faster but every code rose by 0.02 to 0.07 LSB, and at 3 and 7 the LSB fell by 0.08 and 0.18 ps, so the benches keep trtol at 1.
