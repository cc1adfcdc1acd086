# HANTIC

HANTIC is a time-to-charge interval converter for the packet-timestamp unit of an Ethernet switch on IHP SG13G2. It measures the interval between a port's frame-start edge and the 250 MHz timestamp clock with a 62.5 ps LSB, which gives the coarse counter sub-clock precision.

A current I charges one of four cap_cmim storage cells for the length of the interval. The cell is later run down by I/32 while the 500 MHz counter clock is counted, until a comparator sees the cell back at its start level. The LSB is Tcnt × (I/32) / I = 2 ns / 32, so it is set by a current ratio, and neither the capacitor nor the absolute current enters it. Four cells let frames arrive while an earlier one is still being read. Every cell is run down through one shared cascode whose gate stays on its bias, the cell chosen by a switch at the cascode's drain, so a read leaves the lines that set the next conversion where they were. The gain holds only if the 32 units see the same drain voltage as unit 33, which sets the sink, so an amplifier in the current source drives the gate of whichever write cascode conducts and holds their common drain X on unit 33's drain. Each write cascode's gate first falls onto a pre-rail that takes its charge, and is handed to the amplifier once it has settled, and a small feedforward current ramps the amplifier's output through the write, so X stays put while the cell rises. The sink mirror takes its gate from a follower, so its input cascode stays saturated at fast and hot corners. Every analog block is hand-written SPICE on sg13_lv devices and the kit's cap_cmim, and the control logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim. The current source and the storage array are drawn with gdstk, and every bench simulates their extracted netlists.

```
  IREF -> [hantic_bias] --VBP,VBPC--> [hantic_isrc] 32 units --X--> write cascodes --+
                |                      |  amplifier holds X on unit 33's drain  |     |
                |                      |  --VGW--> gate of the conducting cascode+     |
                |         --VBNC----->     unit 33 -> NMOS 1:1 --Y--> read cascode --R--+
                |--VREF (quiet)-------------------------------------+    (gate on VBNC) |
                |--VRST (armed cell only)-------------+             |       [hantic_array]
                |--VCLR (takes reset charge)----------+             |       4 x 2.4 pF cells
                |--VRD (holds R between reads)--------+             |
  FRAME, CLKTS, CLKCNT, WRST -> [hantic_wgen] --P, TAKEN--> isrc, array            |
                                                                    +--[hantic_cmp]<-RBUS
  hantic_ctrl (SystemVerilog, d_cosim) <-- CMP, P, TAKEN, FRAME            |
        --> ARM WRST WSEL CLR RSEL RUN BRST TMODE TSTART TSTOP   CMP -------+
        --> code[8:0] (half-code bit), cell[1:0], valid, lost, timeout, test flags, stop
```

## Results

The figures below come from the clean-clone CI run of commit 61e8795 on 2026-12-25 (`bash .ci/run` with an empty HOME and ../shared beside the clone, which runs `signoff run` on signoff/array.toml, signoff/hantic.toml and signoff/isrc.toml). It exited 0, and all three configurations ended SIGNOFF PASS. Transistor figures have the current source and the storage array extracted from their drawn layouts and the bias, comparator and width generator on their schematics with estimated wire loads, which is why signoff writes "met on the schematic" for the converter's rows. Model figures come from the real-number model fitted at the same corner, and logic figures from the RTL in Icarus and the stock OpenROAD flow. Rows with mismatch give the range over three fixed-seed samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| LSB, whole converter (gain) | 61.25 to 63.75 ps | 62.16 to 62.38 | 62.23 to 62.44 | 61.82 to 62.17 | met |
| LSB, drawn current source (isrc, charge) | 61.25 to 63.75 ps | 62.21 to 62.40 | 62.50 to 62.66 | 61.85 to 62.23 | met |
| LSB at ff, 1.08 V, 85 C and ff, 1.32 V, -20 C, passives bcs (isrc, charge, lsb_crossings, own row) | 61.25 to 63.75 ps | 62.05 to 62.32 at 1.08 V, 85 C | 62.08 to 62.46 at 1.32 V, -20 C | | met |
| Cell spread (cells, per-cell charge and rundown, from the operating point's quiet spell) | at most 1 LSB | 0.41 to 0.65 | 0.21 to 0.64 | 0.53 to 0.68 | met |
| Cell spread, drawn array (array, cellcharge) | at most 1 LSB | 0.37 to 0.60 | 0.33 to 0.66 | 0.51 to 0.71 | met |
| INL, 2.15 to 5.85 ns (sweep: one held cell, conversions 184 to 288 ns apart and no writes during reads) | at most 1 LSB | 0.17 to 0.26 | | | met |
| INL of the model, nine intervals (model) | at most 1 LSB | 0.141 | 0.113 | 0.138 | met |
| Model against transistors, nine intervals (agreement) | at most 1 LSB | 0.141 | | | met |
| Metastable window (meta) | at most 15 ps | 3e-8 ps | 0.012 ps | 4e-13 ps, extrapolated | met |
| Decision offset D, pins driven with 30 ps edges through 100 ohm (meta, model) | budget 100 ps | 72 ps | 112 ps | 54 ps | over budget at ss_cold, inside the benches' 150 ps keep-out |
| Full-scale conversion (gain) | at most 250 ns | 228.4 to 230.4 | 228.4 to 230.4 | 230.4 to 232.4 | met |
| Test-mode difference (gain) | at most 1 LSB | 0.12 to 0.17 | 0.06 to 0.27 | 0.07 to 0.20 | met |
| Analog power at 1 MS/s (power) | at most 0.5 mW | 0.303 mW | | | met |
| Whole converter, five frames (convert) | at most 2 LSB | 0.56 | 0.34 | 0.16 | met |
| Logic bench failures around the model (logic) | 0 | 0 | | | met |
| Logic outputs unknown after reset (logic) | 0 | 0 | | | met |
| Worst setup slack after routing, slow and fast corners, 5% derate (flow) | at least 0 ns | 0.051 | | | met |
| Worst hold slack after routing, slow and fast corners, 5% derate (flow) | at least 0 ns | 0.107 | | | met |
| Routing and antenna violations (flow) | 0 | 0 | | | met |
| DNL from a code density of the model, nominal fit (model, stretch) | at most 0.2 LSB | 0.048 | 0.050 | 0.067 | met, without fitted mismatch |
| Single-shot noise, .noise estimate (noise, stretch) | at most 0.4 LSB | 0.147 | 0.147 | 0.154 | met |
| Droop of the fourth cell of a full-scale burst (hold, own row) | at most 0.25 LSB | 0.023 | 0.021 | -0.022 (a rise) | met |
| One interval after a quiet spell, during writes and after a full-scale read (repeat, own row) | at most 0.25 LSB | 0.128 | 0.179 | 0.105 | met |
| Phase margin of the X loop (xloop, own row) | at least 45 degrees | 50.9 | 54.4 | 46.8 | met |
| Phase margin of the sink mirror's follower loop (mirror, own row) | at least 45 degrees | 74.4 | 71.9 | 69.2 | met |
| STOP and code from different decisions (races, stop_edge, own row) | 0 | 0 | | | met |
| Frames racing ARM with a wrong code (races, arm_race, own row) | 0 | 0 | | | met |
| Frame after a 16-cycle reset with four full cells (restart, own row) | at most 1 LSB | 0.0 | | | met |
| Frame after a read timed out with CMP held high (timeout, convert_timeout, own row) | at most 1 LSB | 0.0 | | | met |

The four planted faults of the converter's configuration (fault_wgen, fault_logic, fault_model and fault_history) each failed their row, and the array's layout fault failed lvs. The whole converter's LSB at the two crossings, three samples each, runs outside CI with `make crossings-lsb` (doc/crossings.rst gives its run).

The model reads within 0.141 LSB of the transistors over the nine intervals at tt, and its LSB is 62.47 ps against the transistors' 62.50 ps in the same run. The model bench's cells deck takes P and TAKEN from hantic_wgen, and the fit places the trip level where RBUS, not the cell, reaches it (design notes, "Model agreement after the read path"). The DNL row runs the nominal fit at each corner: mismatch fitted from the samples is not built, which signoff/pending lists. The datasheet (doc/datasheet.rst) gives the pins, timing and plots.

The convert bench writes frames of 5.7, 2.3, 3.4 and 4.6 ns into the four cells while cell 0 is still being read, and a fifth of 3.8 ns into cell 0 soon after it is freed and armed again. Its figure is the worst distance of the integer codes from a line of 16 codes/ns with a free offset. At tt the unrounded codes were 98.16, 43.66, 61.16, 80.82 and 67.61, and against a line through all five (16.07 codes/ns) their residuals were -0.09, +0.06, -0.13, +0.25 and -0.10 LSB. The meta window is femtoseconds because the synchroniser regenerates with a time constant of 27 to 98 ps. The timeout bench holds CMP high through one read of the held cell, as a comparator that never trips would, and checks the next frame into that cell against one before. A run ends as a timeout at count 127, just above full scale, because a longer run leaves the sink mirror in triode and the next read 2 LSB off (design notes, "Sink mirror memory after a timeout").

Every bench starts from an operating point, which is a quiet spell. Each cell is run down through one read cascode whose gate stays on VBNC, chosen by a switch at the cascode's drain, and R waits on its own follower between reads, so VBNC, NIN and VREF agree within 0.04 mV at the start of every read and the four rundown slopes within 0.03%. The repeat row converts one interval after a quiet spell, with other cells written during its read, and right after a full-scale read, at the logic's shortest times. Each cell's hold switch is opened by the write path's own inverter ahead of the write, and the write ends on a 2 um inverter and a 2u/0.5u gate pull-up, so mismatch spreads the cells by at most 0.71 LSB (design notes, "Hold opening and write end"). X dips by 10 to 49 mV (most at ss_cold) and overshoots by up to 14 mV in the first 2 ns of each write, and ends a 5.8 ns write between 2.8 mV below and 7.4 mV above unit 33's drain (charge bench, CI of 4656fd0), but after those first 2 ns it no longer drifts with the cell, so the LSB holds at every corner and at the crossings (design notes, "LSB at the crossings of supply and temperature"). doc/notes.rst gives the traces and trials, doc/crossings.rst the crossings run outside CI, and signoff/pending every row and part that is still open.

## Area

| Block | Area | How |
|---|---|---|
| hantic_isrc | 171.2 x 169.5 um (0.029 mm2) | drawn |
| hantic_array | 245.4 x 83.7 um (0.0205 mm2) | drawn |
| hantic_bias | 0.030 mm2 of MIM (44 pF) and 2,000 um2 of gate, about 0.040 mm2 estimated | not drawn |
| hantic_cmp | 146 um2 of gate, 12 transistors, two gain stages | not drawn |
| hantic_wgen | 112 small devices | not drawn |

The references take most of the area. Their decoupling (VRST 20 pF, VREF 10 pF, VCLR 2.4 pF, VBNC 1.9 pF, VBPC 1 pF) is sized from the charge each line takes per event and the instant at which it is used, in the design notes under "Bias decoupling".

## Running it

The main job, the whole converter on transistors at the typical corner, printing each conversion's interval, cell, unrounded and integer code, and each unrounded code's residual from a line through all five:

    make convert

The tests, which CI runs (pytest on the measurement code and the fit, the Icarus benches of the logic and the model, then `signoff run` on every configuration in signoff/):

    make test

The block benches run without the counter clock and the logic, with P, RUN and the selects from bench sources through kit buffers, so each takes a minute or two:

| Bench | Configuration | What it shows |
|---|---|---|
| charge | signoff/isrc.toml | three intervals into cell 0 and run down: LSB at the three corners and at ff, 1.08 V, 85 C and ff, 1.32 V, -20 C, bend, and X against unit 33's drain at rest and through the write |
| cellcharge | signoff/array.toml | one 4.1 ns interval into each cell, written back to back and read in order: the four codes and their spread, each read's rundown slope, and VBNC, NIN and VREF before each read |
| repeat | signoff/hantic.toml | one 3.3 ns interval into cell 0 after a quiet spell, with cells written during its read, and right after a full-scale read, at the logic's shortest times: the largest difference of the three codes |
| hold | signoff/hantic.toml | four full-scale intervals, the fourth cell read behind three rundowns: its droop |
| xloop | signoff/hantic.toml | loop gain, unity-gain frequency and phase margin of the X regulation amplifier |
| mirror | signoff/hantic.toml | phase margin of the sink mirror's follower loop, and NA against Y, both between reads with R on VRD (a read, with R following the cell, is not measured) |
| cmp | signoff/hantic.toml | the comparator's delay on two rundown ramps, offset, recovery, power, and the bias voltages |
| cmp_offset | signoff/hantic.toml | the comparator's offset spread over 30 copies (needs `--samples 2` or more) |

Each runs alone with `signoff sim CONFIG BENCH --corner tt`.

## Model, logic and flow

The real-number model (model/hantic_model.sv) stands for hantic_core as the logic sees it, and is written as its equations in model/hantic_model_pkg.sv. A cell charges from VRST at a slope sw(V) for the pulse width, takes a write step, droops while it waits and a read step as RBUS joins it, then runs down at sr(V) until RBUS crosses VREF plus the comparator's offset. CMP falls a delay a + b/slope after the crossing. The width generator ends P at the CLKTS rise after the first fall later than the frame plus D, with its start and stop delays. Both slopes are quadratics in the cell voltage, and every parameter comes from a file.

The model bench (`signoff sim signoff/hantic.toml model --corner C`) runs three block decks on the corner's netlists (model/cells.sp for the drawn current source and array with the bias, comparator and width generator, CLKTS running only around its writes; model/cmp.sp; model/wgen.sp), fits the parameters (model/fit.py) and writes them to hantic.params in its run folder. It then runs hantic_ctrl around the model in Icarus through the nine sweep intervals in hold mode and prints model.inl_lsb and the model's LSB, and a code density of 4096 seeded intervals over 2 to 6 ns for the DNL. The density uses the nominal fit: mismatch fitted from the samples is not built, which signoff/pending lists. The agreement bench runs the sweep deck on transistors at tt beside the same fit and prints the worst difference of the unrounded codes.

The logic bench (`make logic`, tests/rtl/tb_hantic_ctrl.sv) runs hantic_ctrl around the model with the package's default parameters and checks every code twice: the count and half bit against the CMP edge that the logic saw, and the integer code against the model's own equations within one count. Its cases are normal frames into all four cells, a frame while TAKEN is high, a forced timeout (CMP held high by the bench), a full memory with lost frames, hold mode with and without a timeout, two test-mode pairs, STOP latency, the guard after ARM, frames back to back at the shortest dead time, a reset in mid-conversion and the saturation of LOST. The reset test (tests/rtl/tb_hantic_ctrl_reset.sv) fails on any unknown output. The model's own smoke test (`make model-smoke`) checks it against the package's equations, once with the defaults and once with tests/cases/model_smoke.params.

`bash flow/run.sh` runs the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) on hantic_ctrl in build/flow, with both the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty repaired, and then times the routed result one corner a session with the flow's parasitics and a 5% early and late derate. The counter clock is 2 ns with a 50% duty cycle, so the falling-edge half-code sampler is timed over half a period. The asynchronous inputs reach only first synchroniser stages and are not timed, and every output must settle 1.5 ns after the clock, leaving a quarter period for the analog blocks' buffers. It prints the worst setup and hold slack of the two corners and the routing and antenna violations.

`make datasheet-plots` runs the sweep at tt and the cells bench at each corner without mismatch and draws doc/transfer.png, doc/conversion_time.png and doc/cell_spread.png from those runs.

## Other commands

`make layout` draws the current source and the array into build/layout, and `make layout-plots` renders doc/hantic_isrc.png and doc/hantic_array.png from them. `make -j4 crossings` runs each block's shortest bench at the six crossings of doc/crossings.rst, outside CI, and `make crossings-lsb` runs the whole converter's LSB row at ff, 1.08 V, 85 C and ff, 1.32 V, -20 C with passives bcs, three samples each (about 45 CPU minutes). `make sizing` rebuilds the gm/ID and inverter delay tables.

`signoff` is a tool that the project needs; it is installed on the machine and is not part of this repository. It judges the benches against the specification's limits over corners and mismatch, and its last line is its verdict. Only SIGNOFF PASS is signed off. Until then it ends SIGNOFF OPEN, and signoff/pending lists every row and part that is not met or not built yet, with its reason and best figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: hantic_bias, hantic_isrc, hantic_array, hantic_cmp, hantic_wgen, and hantic_core, which connects them |
| rtl/ | hantic_ctrl and its d_cosim wrapper, built with Icarus by `make rtl` |
| model/ | the real-number SystemVerilog model of hantic_core and its package of equations, the block decks and the fit of its parameters (model bench), and the agreement bench |
| flow/ | the stock OpenROAD flow of hantic_ctrl: its configuration, constraints and the script that times both corners |
| benches/ | ngspice decks, the shared whole-converter harness and the logic interface (bridges and kit standard cells) |
| post/ | measurement code (numpy) that reads what a deck wrote and prints figures |
| sizing/ | gm/ID and inverter delay tables from ngspice sweeps (`make sizing`) |
| tests/ | pytest tests of the measurement code and the fit, and the Icarus benches of the logic |
| tests/cases/ | inputs written for the tests, such as a model parameter file with every term set |
| layout/ | one gdstk script a drawn block (hantic_isrc, hantic_array) and their shared primitives |
| signoff/ | the three configurations, the locked limits (equal copies), and the pending list |
| crossings/ | the configuration of the four crossings run outside CI |
| tests/faults/ | the planted faults, each a patch that signoff applies to a copy |
| doc/ | the datasheet and its plots (doc/plots.py), the design review table, the design notes, the crossings, and the layout plots |

## Speed

Each run is one ngspice thread. `make signoff` lets signoff run SIGNOFF_JOBS at a time (one a core, eight at most), and the three configurations run one after another (array, hantic, isrc). signoff starts the runs in the order of the specification's rows, so in the converter's configuration the agreement bench starts after about thirty other runs and the sequence benches (the project's own rows) last, and their ends set its wall time. The model bench runs its three block decks three at a time inside one signoff job. A whole-converter bench simulates about 530 transistors in the five blocks (the drawn two extracted, 74 of them the current source's dummies) and 58 more in the logic interface's 24 kit cells, with the clocks forcing about 25 time points a nanosecond. The block benches have no clocks and no logic.

The whole-converter decks (gain, sweep, agreement, convert, restart, races, timeout, power) solve with KLU at `xtrtol=2`, save only the vectors that their posts read, and, except restart, start from a short sequence: an 8 ns reset and a second build of the logic, build/rtl/hantic_ctrl_short.vvp (`make rtl`), whose start-up clear lasts 16 cycles instead of 256. The operating point already holds the cells on VCLR, so the product's clear has nothing to do in a bench, and every event comes 512 ns earlier at the same phase of CLKTS; VBP, VBPC, VBNC, VREF and VRST at the first frame agree within 0.1 uV between the two sequences. The restart bench keeps the product's reset and 256-cycle clear, because that sequence is what it checks. The block decks (cellcharge, charge, hold) cap their time step at 1 ns and keep ngspice's default solver and truncation tolerance; the model's cells deck keeps a 100 ps cap, because its write fit reads the cell's samples during P. The design notes give the trials behind each setting ("Bench run time against CI time", "CI time over the commits").

Times per run in the clean-clone CI of commit 61e8795, eight runs at a time, each from its run folder's first log to its last file:

| Configuration | Bench | Runs | Simulated | Time a run |
|---|---|---|---|---|
| array | cellcharge | 9 | 1.02 us | 98 to 101 s |
| hantic | gain | 9 | 1.27 us | 847 to 983 s |
| hantic | sweep | 3 | 2.22 us | 1458 to 1479 s |
| hantic | agreement (sweep deck, fit and model) | 1 | 2.22 us and the model bench | 1486 s |
| hantic | convert | 3 | 1.035 us | 613 to 710 s |
| hantic | restart | 1 | 1.625 us | 1062 s |
| hantic | races | 1 | 1.04 us | 689 s |
| hantic | timeout | 1 | 0.885 us | 553 s |
| hantic | power | 1 | 0.5 us | 285 s |
| hantic | cells (cellcharge deck) | 9 | 1.02 us | 78 to 90 s |
| hantic | hold | 3 | 1.14 us | 75 to 92 s |
| hantic | repeat | 3 | block bench | 95 to 97 s |
| hantic | model (three block decks at once, fit, model) | 3 |  | 350 to 409 s |
| hantic | flow (OpenROAD, two threads) | 1 |  | 313 s |
| hantic | meta | 3 | 48 short runs | 119 to 131 s |
| hantic | noise, xloop, mirror, logic | 3, 3, 3, 1 |  | under 20 s |
| hantic | fault_wgen, fault_model, fault_logic, fault_history | 3, 3, 1, 1 |  | 802 s for the four (the faults check) |
| isrc | charge | 15 (nine at the corners, six at the crossings) | 0.76 us | 65 to 79 s |

That CI exited 0 in 75.2 minutes of wall time and 436.5 CPU minutes (user and system, from `/usr/bin/time`), over the limit of 200 CPU minutes; the whole-converter runs take most of it. At this machine's speed the same CPU time on 2 cores would take over 120 minutes. ci_time stays in signoff/pending.
