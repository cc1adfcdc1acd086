Design notes
============

Each failure met during design, with its cause and the fix. Figures from a
bench are ``signoff sim`` runs of that bench at the corner given. Figures
called a block trial come from short scratch ngspice decks of the named
blocks, which were not kept in the repository.

Write cascode too slow to switch at ss_cold
-------------------------------------------

The first write cascodes were w=96u l=0.25u (gm/ID 20 at 80 uA). Their gate
is pulled down to VBPC by an NMOS whose source sits at VBPC, so body effect
leaves it barely on at 1.08 V and -20 C. With 200 fF of gate the cascode took
1.8 ns to turn on, a 2 ns pulse never reached full current, and a block trial
of 2, 4 and 6 ns pulses bent by 6 mV at the midpoint (2.2 LSB). The gate edge
also kicked the cell down by 10 mV through the overlap capacitance.

Fix: the write cascodes are w=32u l=0.13u (gm/ID about 16) with an 8u
pull-down, which costs 30 mV of headroom that the cell top line has to spare.
The same trial then bent by under 0.2 mV (0.05 LSB) at tt, ss_cold and
ff_hot. Unit 33's cascode followed to w=1u l=0.13u to keep the current
density equal.

Unit current 15% high from the NMOS sinks
-----------------------------------------

The bias branch that sets VBP first used a plain NMOS sink off the IREF
diode. At L = 8 um these devices still gain about 10% of current between
0.3 V and 0.7 V of VDS, and the unit current came out 15% high. The VBP sink
is now cascoded from IREF over a stacked diode, so it sees the diode's VDS.

VCLR disturbing VREF and VRST
-----------------------------

A shared follower gate for VREF, VRST and VCLR carried the 40 to 90 mV swings
of VCLR, while cells are cleared, into the other two. VCLR now has its own
diode, resistor and follower.

Comparator too slow on the rundown ramp
---------------------------------------

The first comparator took 14.1 ns to answer a 1.2 mV/ns ramp at ss_cold, set
by the gate capacitance of a long NMOS mirror. With the mirror at l=1u it
answered in 8.1 ns, which still left about 10 mV of overdrive at the decision
(four codes of pedestal) and a delay that moves with the slope.

The cause was the structure. The two-stage comparator had a mirror-loaded
first stage, so its output node rested at ground while the cell was above
VREF. After the crossing that node had to climb about 0.45 V to the output
device's threshold on the pair's differential current, which itself grows
only with the ramp. Such an integration from the rail takes a time that goes
as the square root of C / (gm x slope), and more current in the first stage
buys little. The same design also had a much larger offset than its comment
claimed. The 1.9 um2 NMOS mirror dominated it, and the offset spread bench
(30 copies, each with its own mismatch draw) read a sigma of 3.2 and 4.3 mV
at tt, about 11 mV at 3 sigma.

Near the decision only one internal node now swings from a rail:

- The input pair (w=40u l=0.5u, 20 um2 each) works through PMOS cascodes
  with their gates on VSSA into 30 kohm rppd loads. The cascodes keep the
  pair's drain capacitance off the loads, and the stage gains 6.
- A second PMOS pair (w=3u l=0.25u) into 42 kohm gains 3.5.
- A third PMOS pair with a 1 um2 NMOS mirror drives the high-impedance node E,
  the only node that starts from the rail.
- The output stage compares E with the mirror's diode node F through two
  matched NMOS and a PMOS mirror. OUT switches where E equals F, so the
  systematic offset stays under 0.1 mV at every corner, and OUT swings rail
  to rail.

Three choices were measured against the alternative in scratch trials. A
pair at l=1u (w=20u) was 0.3 ns slower and had an offset sigma of 1.46 mV
instead of 1.1 mV, because of its slower channel and lower gm/ID. A third
resistor-loaded stage added more lag than its gain saved (3.7 ns). A short
third-stage pair (l=0.13u against 0.25u) saved 0.16 ns at ss_cold, because its
gate-drain capacitance appears multiplied by the gain on C and D.

The cmp bench (``signoff sim signoff/hantic.toml cmp --corner C``, 2026-12-22)
gave these figures, the first cut's on the comparator of commit 1565b93 and
the new ones at commit 643c0fd:

.. list-table::
   :header-rows: 1

   * - Figure
     - First cut tt / ss_cold / ff_hot
     - Now tt / ss_cold / ff_hot
   * - Delay on the 1x ramp (delay_ns)
     - 7.92 / 8.11 / 7.81 ns
     - 2.90 / 2.91 / 2.97 ns
   * - OUT fall, 90% to 10% (fall_ns)
     - 4.45 / 4.08 / 5.14 ns
     - 0.87 / 0.69 / 1.19 ns
   * - Overdrive at the decision (overdrive_mv)
     - 10.4 / 9.8 / 11.3 mV
     - 3.7 / 3.4 / 4.2 mV
   * - Delay on the 2x ramp (delay_fast_ns)
     - 6.71 / 6.77 / 6.63 ns
     - 2.57 / 2.58 / 2.64 ns
   * - Recovery after a cell is connected (recovery_ns)
     - 3.36 / 3.39 / 3.54 ns
     - 1.86 / 3.18 / 1.65 ns
   * - Comparator power (power_uw)
     - 23.6 / 18.4 / 28.6 uW
     - 60.3 / 46.8 / 76.0 uW
   * - VREF disturbance, peak to peak (vref_pp_mv)
     - 0.81 / 0.57 / 1.03 mV
     - 1.58 / 1.09 / 2.02 mV

The bench's ramp at ss_cold is 1.18 mV/ns, slower than the 1.26 mV/ns of the
plan, so its delay there is on the safe side. The steeper ramp (2.3 to 2.8
mV/ns) is cell B, run down by two units. The delay now hardly depends on the
corner, and ff_hot is the slowest by 0.06 ns because the rppd loads are 10%
low and gm/ID falls with temperature.

The larger pair disturbs VREF more. At tt it kicked VREF up by 0.85 mV (0.6 mV
before) when the charged cell was connected, and its gate capacitance, driven
by the tail node that follows the ramp, pulled VREF down by 1.2 mV over the
rundown (0.8 mV before). At the decision VREF sat 0.38 mV (0.14 LSB) below
its level before the connection, against 0.21 mV for the first cut.

The offset spread bench (``signoff sim signoff/hantic.toml cmp_offset
--corner C --samples 2``, 30 copies a sample, commit 643c0fd) read a sigma of 0.88 and 1.03 mV
at tt and 0.78 and 0.95 mV at ss_cold, about 3 mV at 3 sigma. The input pair
alone gives 2.1 mV at 3 sigma, and the second and third pairs most of the
rest. With mismatch each copy's offset moves its delay by about 0.85 ns per
mV. Three samples of the cmp bench at ss_cold (``--samples 3``) gave delays of
2.06, 3.22 and 4.08 ns.

The noise bench at tt (commit 643c0fd) read 115 uV of comparator noise against 193 uV before,
and 0.105 LSB in all against 0.119 LSB. It still integrates the comparator up
to 50 MHz, the band of a 10 ns decision. A scratch trial with the 170 MHz band
of a 3 ns decision gave 207 uV and 0.122 LSB.

Transient run time
------------------

The whole-converter deck at first took 21 CPU minutes per simulated
microsecond. A 20 ps print step capped the time step, and reltol=1e-4 doubled
the iterations. With a 200 ps step and gear at reltol=1e-3 a 60 ns piece ran
in 34 s against 65 s.

Operating point with the width generator set
--------------------------------------------

ngspice solves the operating point with every d_cosim output at 0, so WRST,
CLR and BRST were low there. The width generator's latches settled with P
and TAKEN high, and the cells floated near VDDA. With P high and no cell
selected, X rose to VDDA and the units left saturation. When reset then
cleared P, X fell by 0.3 V and pulled the VBP line down by 55 mV through the
units' gate charge. VBP is held by one 2.5 uA diode against 35 pF of gate,
so it was still 50 mV off 150 ns later, and VREF and VBNC drifted with it.
The first whole-converter run at tt read an LSB of 60.9 ps and 1.4 LSB of
spread between cells, mostly from this.

Fix: WRST, BRST and CLR leave the d_cosim wrapper inverted and pass kit
inverters (sg13g2_inv_2), so the operating point already holds the width
generator, RBUS and the cells in reset. VBP and VREF then stay within 0.1 mV
over the first 150 ns. The slow recovery of VBP remains a property of the
design to watch: anything that drives X out of its range costs microseconds.

LSB 2% long at tt
-----------------

The first cut read an LSB of 63.50 to 64.91 ps in CI (three corners, three
samples each), so the charge delivered per nanosecond of interval was 2 to 4%
short of 32 times the sink current. Probed on the charge block bench at tt
(current source, bias, array and comparator, with P, RUN and the selects from
bench sources through kit buffers), X sat 15 mV below unit 33's drain at rest,
stepped up as a write began and then followed the cell at about 0.09 V/V through
the short write cascode, so the units gave less current than unit 33 and some
charge went into X's own capacitance. The bench read 63.87 ps there, the figure
of the first cut.

Fix: an amplifier in hantic_isrc holds X on unit 33's drain. It compares X with
U33 (nmos pair, pmos mirror, pmos common-source output with Miller
compensation) and drives VGW, the low level of every write cascode gate and of
the write dummy's gate, so the cascode that conducts is the one in the loop.
VBPC no longer takes the gate charge of the steering, so unit 33's cascode,
which still sits on VBPC, stays quiet. The write dummy drains into an nmos diode
(DD, about 0.41 V at tt) instead of VSSA, so its VSD is near a cell's and X
moves less at the handover. VGW carries 1 pF, because without it the cell
gate's charge lifted VGW by 0.2 V at every write and the dummy let go before
the cell cascode had taken over, which sent X up by 90 mV.

Figures of the charge bench, three intervals into cell 0, unrounded codes,
no mismatch (`signoff sim signoff/isrc.toml charge --samples 0`, extracted
blocks, commit 1325f46, with the first cut's comparator, 2026-12-22):

==========  ========  ==========  ================================
Corner      LSB ps    bend LSB    X less U33, rest / peak in write
==========  ========  ==========  ================================
tt          62.33     0.17        0.5 mV / 14.7 mV
ss_cold     62.78     0.14        0.7 mV / 11.8 mV
ff_hot      63.02     0.14        0.5 mV / 18.3 mV
ff_hot_lv   63.74     0.15        0.6 mV / 18.1 mV
==========  ========  ==========  ================================

ff_hot_lv is the crossing ff, 85 C, 1.08 V, which read 63.62 ps with the new
comparator in the crossings run. The loop has 49 dB of gain, a unity-gain
frequency of 26 MHz and 55 degrees of phase margin at tt (xloop bench,
schematic, commit a62fdd0).

X is held within 1 mV at rest but not through the write: each write still
starts with a 10 to 18 mV excursion that the 26 MHz loop has not removed by
the end of a 6 ns pulse. What is left of the gain error therefore depends on
how fast the loop settles, and trials of the loading at tt on the extracted
blocks (scratch decks, not kept) show it:

- VGW at 4 pF (slower loop): 63.85 ps, the first cut's figure again.
- VGW at 0.17 pF (faster loop, larger kick): 61.12 ps with 0.65 LSB of bend.
- A capacitor of 33 to 72 fF from VGW to the inverted P, to cancel the gate
  charge at the start of a write: 64.2 to 66.8 ps, because it doubles the kick
  when P falls and the loop is still recovering from it.
- Without VGW's capacitor and with a smaller Miller capacitor, with and without
  the cancelling capacitor: 58.9 to 66.5 ps.
- Write cascodes of half the width (16 um, half the gate charge): 62.85 ps,
  with X still 10 mV high at the end of the write.
- A two-step turn-on of cell 0's cascode, its gate first pulled to a
  pre-charge rail (4 pF, tied to VGW through 50 kOhm) and then to VGW, so the
  kick lands on the rail: 53.0 ps. The series pull-downs in this first sizing
  were too weak, the cascode was not on until 1.5 ns into the write, and X
  rose by 82 mV.

The row is met at the three corners, but the margin rests on the loop's
settling.

The seventh attempt started from the charge bench at commit 77bc6a0
(``signoff sim signoff/isrc.toml charge --corner C --samples 0``, extracted
blocks). X less U33 read 0.5 mV at rest and +14.7 / -11.1 mV in the write at tt
(LSB 62.29 ps), +11.8 / -15.6 mV at ss_cold (62.75 ps) and +18.3 / -7.2 mV at
ff_hot (62.93 ps). The trials below are scratch decks made from those runs,
unless a commit is named.

- Complementary drivers alone cannot cancel the kick. A gate that rises from
  VGW takes its charge from its own pull-up rail, so every P edge gives VGW
  one gate's charge (the cell's as P rises, the dummy's as it falls).
  Sharing the two gates through a switch first only halves it. A passive
  canceller on VGW driven from one signal cancels one edge and doubles the
  other.
- A bench step through 22 to 28 fF onto VGW, timed on the cell gate's fall,
  removed the kick: 9 mV peak, left by the handover. X then climbed by about
  1 mV/ns through the write, because the cascode needs about 2.8 mV/ns more
  VSG as its VSD falls and the 26 MHz loop lags behind.
- Adding a bench current of 2.5 to 3.5 uA out of VGW during the write held X
  within 1.3 to 4 mV after the handover. The handover itself still swung X by
  -11 and +8 mV, with both cascodes on and then both off for about 50 ps.
- Current probes showed two more effects. U33 stepped up by 3 to 5 mV at each
  write start, because the tail T1 follows X and XMA1's 87 fF of gate pulls
  U33 (20 kOhm through XMC33). The 62.29 ps of tt also rests on X falling
  through the write, since its 0.7 pF then gives about 2% of charge back to the
  cell. With X flat the charge slope drops and the LSB reads 63.0 to 63.3 ps,
  so about 1% of the gain error lies elsewhere and is not traced yet.
- Transistors for all of it, added as schematic devices to the extracted
  current source: a 2 pF nmos gate on U33, a pmos gate (12u/0.5u) on VGW whose
  channel side falls with the cell gate, a steered sink of 1.75 amplifier units
  onto VGW while P is high, and the dummy driver two inverters after PB. X less
  U33 read +5.3 / -6.2 mV at tt (1.4 mV at the end, LSB 63.03 ps), +4.8 / -8.6
  mV at ss_cold (63.30 ps) and +4.6 / -4.6 mV at ff_hot (62.93 ps). What is left
  is the handover, where the dummy's release must meet the cell gate's fall
  within about 30 ps, and the charge of the dummy's own 8u pull-down.
- The same circuit drawn (commit 8c9bf88, ``signoff sim signoff/isrc.toml
  charge --corner tt --samples 0``, LVS clean with ``signoff extract``) read
  +2.7 / -19.6 mV and 63.36 ps. The long KB, KC and PD tracks slowed the new
  inverters by about 0.3 ns, so the dummy let go late and both cascodes
  conducted together. Stronger inverters and shielded tracks did not recover
  the timing, and the commit was reverted.

X is not held within 2 mV at any corner. The best figure is +4.6 to +8.6 mV
peak (the transistor trial above). Timing the dummy against the cell gate
from two separate inverter chains does not hold across layout or corners. The
dummy's release should be taken from the cell's own gate driver, or from X
itself, so that the handover cannot open a gap.

Cell 0 reads high
-----------------

Traced and fixed in "Read path without history" below; the record of the
first attempts follows.

In the cells bench the four cells take one 4.1 ns interval each, written 80 ns
apart, and are read back in order. In the first cut cell 0 read 0.3 to 1.2 LSB
above the lowest of the other three in all nine CI runs, and the spread reached
1.16 LSB at ss_cold.

The cellcharge block bench (four cells written 60 ns apart, read from 260 ns in
order, extracted blocks, commit 1325f46) reads 0.46, 1.17 and 0.69 LSB at tt
over three samples, and the high cell is again the first written and read. Traced on
sample 2 (scratch decks at tt, not kept):

- With the read order reversed, the first cell read (cell 3) reads 0.6 LSB
  above its normal figure and cell 0, read last, 0.6 LSB below. With the write
  order reversed, cell 0, still read first, stays high. Most of the offset
  belongs to the first read after the idle start, the rest to cell 0.
- The comparator's delay (12.5 ns from RBUS crossing VREF to CMP) is the same
  in every read within 0.04 ns.
- In the first read the rundown is 0.5% slower, and cell 0 sat 1.3 mV higher
  after its write.

Three attempts that did not move it:

1. Read cascodes of 4 and 16 um2 instead of 1 um2 (less Y offset between
   cells): spread 0.39 to 1.56 and 0.47 to 1.66 LSB (schematic, three samples).
2. VBNC with four times the decoupling and a four-times replica current, which
   cut its kick at each read from 15 mV to 4 mV: 1.03 and 1.11 LSB against
   1.17.
3. The read dummy drained into VCLR instead of VDDA, so Y does not step when
   RUN rises and the sink mirror's gate no longer moves: 1.11 LSB.

The row stays open. The slower first rundown and the higher first cell are
still untraced.

Read path without history
-------------------------

The cellcharge bench now prints each read's rundown slope over 20 to 100 ns of
the read, and VBNC, NIN and VREF 1 ns before each read. On the tree of c919a62
(`signoff sim signoff/hantic.toml cells --corner C --samples 0`, drawn blocks)
it read:

===========  =======================  ===========================  ==========
Corner       Codes in read order      VBNC before each read (V)    Spread LSB
===========  =======================  ===========================  ==========
tt           69.32 68.98 68.81 68.65  0.5526 0.5391 0.5360 0.5352  0.667
ss_cold      70.25 69.91 69.76 69.63  0.5950 0.5827 0.5801 0.5795  0.620
===========  =======================  ===========================  ==========

The slopes at tt were 1.1964, 1.2004, 1.2027 and 1.2039 mV/ns, and NIN rose
0.17 mV over the four reads. The same bench on the schematics
(`--schematic`) spread only 0.146 LSB with VBNC 2.5 mV apart, so most of the
history came from wiring: 34 fF of RUN to VBNC in the drawn array, through
which each read's start and end kicked VBNC, and through it Y and the sink.

The read now takes no switching charge from a line that sets it:

- One read cascode (w=2u l=0.5u) sits at the array's edge with its gate fixed
  on VBNC and its drain on a shared node R. It conducts at all times, so the
  sink, Y and NIN never see a read begin or end.
- Each cell reaches R through its own transmission gate, selected by RUN and
  RSEL as the cascode's gate was before. The comparator still senses the cell
  through the sense switch, so the read switch's drop does not count.
- Between reads a transmission gate holds R on VRD, a follower in hantic_bias
  on VCLR's diode gate (w=20u l=1u over one 2.5 uA unit), which rests R 3 mV
  under VREF at tt. The gate opens on RUN itself, ahead of the cell's switch,
  because an overlap would lose cell charge into VRD. R's charge is conserved
  through a read, since R runs down with the cell to the same trip level.
- The read dummy and its driver left hantic_isrc, and RUN with them.

Trials on the schematics (scratch trees, `signoff sim ... cells --corner C
--samples 0 --schematic`):

- R held on VCLR instead of VRD: VCLR took the sink's 2.5 uA between reads and
  sat 6 mV lower than during a read. Every cell cleared to it then brought that
  difference to VRST when armed, and VRST fell 0.77 mV over the four writes.
  Spread 0.259 LSB at tt.
- VRD from a w=5u l=0.5u follower: R rested at 0.274 V at tt (0.257 V at
  ff_hot), the cascode sat in triode between reads, and Y rose 15 mV (38 mV at
  ff_hot) through each read, which pumped NIN. Spread 0.036, 0.018 and 0.145
  LSB at tt, ss_cold and ff_hot.
- VRD at w=20u l=1u: 0.006 LSB at tt and 0.024 LSB at ff_hot, slopes within
  0.014%.

The repeat bench (below) then showed the write side at the logic's shortest
times. A cell freed at full scale kept 10 mV above VCLR after a 32 ns clear
through the 1 um and 2 um switch, and the hold dumped it into VRST, which rose
1.2 mV and recovered with about 300 ns. The hold switch's pmos never conducted,
because VRST lies below a pmos threshold at every corner. The hold switch is now
one 4 um nmos and the clear switch 4 um each side. The VREF follower now runs
at 20 uA (eight times the diode, at its density): at 2.5 uA VREF sat 0.5 mV
low after a full-scale read at ff_hot when the next read followed 4 ns later.
With the logic's 36 ns between reads the repeat bench on the schematics read
0.068, 0.052 and 0.080 LSB at tt, ss_cold and ff_hot with the 2.5 uA follower,
and 0.042 LSB at ff_hot with the 20 uA one.

On the drawn array of this change (four-stage comparator,
`signoff sim signoff/hantic.toml cells --corner C --samples 0`):

===========  =======================  ==========  ===============================
Corner       Codes in read order      Spread LSB  Slopes (mV/ns)
===========  =======================  ==========  ===============================
tt           67.89 67.83 67.84 67.78  0.109       1.1513 1.1512 1.1511 1.1509
ss_cold      68.34 68.37 68.41 68.39  0.071       1.0823 1.0824 1.0825 1.0823
ff_hot       66.25 66.18 66.18 66.10  0.142       1.2782 1.2781 1.2780 1.2777
===========  =======================  ==========  ===============================

VBNC, NIN and VREF agreed within 0.04 mV at the four reads' starts at every
corner. What is left in the cellcharge bench is the cells' hold: a held cell
floats beside the next cell written, and cell 0 drifts 0.06 to 0.11 LSB up in
its 200 ns hold while cell 3 falls 0.02 to 0.04 LSB.

Coupling into the read
----------------------

The repeat bench converts one 3.3 ns interval into cell 0 three times, at the
logic's shortest times: after the quiet start, with cells 1 and 2 written
(6.1 and 4 ns) during its read, and right after a 220 ns read of cell 1 at full
scale. On the drawn array of the change above it read 0.246, 0.305 and 0.279
LSB at tt, ss_cold and ff_hot (limit 0.25), with the second conversion 0.25 to
0.30 LSB high every time. The other two agree within 0.1 LSB. Traced at tt on a
copy of the run with its waveforms kept: each write of another cell during the
read leaves cell 0 0.47 mV (6.1 ns) and 0.17 mV (4 ns) higher, rising through
the write. P's edges couple 0.2 mV in and out again. From the extracted array
each cell node couples 1.70 fF to RBUS, 1.34 fF to R, and 1.68 fF to its
neighbour's top plate, about 4.7 fF into a read node of 2 pF, and a 270 mV
write moves it by 0.6 mV.

Most of it came from the switches' own C strips, which ran beside the R and
RBUS wires up to their tracks (0.47 and 0.76 fF to R from the read switch's
nmos and pmos, 0.86 and 0.76 fF to RBUS from the sense switch's), and the rest
from the top plates 2.4 um apart. The array is now drawn so that C never runs
beside R or RBUS:

- There is no C track. Each C strip leaves its device on the side away from
  the track channel, the pmos ones to a Metal2 bus above the pmos row and the
  nmos ones to a bus below the nmos row, and a Metal3 column right of the
  devices joins both buses to the top plate.
- The read and sense switches keep their C contacts on the far half of the
  strip and their R or RBUS contacts on the near half, and a grounded wire
  takes the freed column between R or RBUS and the switch's gate.
- A grounded Metal3 column at each cell's right edge separates the plate
  column from the next cell's drops, and a grounded TopMetal1 shield, 1.64 um
  wide on TopVia1 down to the bottom plates, lies between neighbouring top
  plates, which took the gap between cells from 2.4 to 4.4 um and the pitch
  from 37 to 39 um.

From the extracted array, each cell now couples 0.10 to 0.14 fF into another
cell's read node (R 0.05 to 0.07, RBUS 0.06, neighbour 0.02 fF), and R to the
four read selects 0.44 fF against 2.21 fF. The repeat bench on it read 0.082,
0.140 and 0.095 LSB at tt, ss_cold and ff_hot, and the cellcharge bench at tt
without mismatch 0.013 LSB (0.109 before).

Mismatch is now what spreads the cells. In the cellcharge bench at ss_cold,
sample 2 (drawn array with the two-stage comparator) read 1.115 LSB, and cell 2
wrote 2 mV (1.3%) less than the others. At the end of a write the dummy's
gate falls 0.6 ns after P does, but the cell's gate rises through its 0.6 um
pull-up and passes 0.7 V 1.28 to 1.34 ns after P, so both conduct for about 0.7
ns and the share each cell keeps depends on its own devices. Cell 2's gate
rose 67 ps before cell 0's. A 2.4 um pull-up on the schematics read 0.435,
0.210 and 0.516 LSB at ss_cold against 0.619, 0.175 and 0.624, but on the drawn
array sample 2 stayed at 1.086 LSB and the charge bench's bend rose to 0.234
LSB at ss_cold, so it was not kept. The trace that followed found the hold switch
opening late as well ("Hold opening and write end").


Hold opening and write end
--------------------------

Each cell now stops taking the write current on well-matched devices, and its hold switch is
open before the write starts:

- The hold switch's driver is a NOR of NH and EW (XHIP and XHIQ in series, XHIN and XHIW in
  parallel). EW opens the hold as the write starts, and TAKEN keeps it open after P ends.
- XWIN is 2 um, so EW falls 0.15 ns after NW at the end of the write on the drawn array
  (0.36 ns before).
- The write cascode's gate pull-up XWDP is w=2u l=0.5u (it was 0.6u/0.13u). Its delay sets
  when the cell lets go after the dummy has taken X.
- EW now carries XWDP's long gate and the hold driver, so XWIP is 2.4 um and the write NAND
  1u (XWAP1) and 1.4u (XWAN1, XWAN2).

In the layout, the stack node HP has its own track between EH and NH, and the array is 0.5 um
taller (185.40 x 78.30 um).

Trace
~~~~~

We traced ss_cold sample 2 of the drawn array at 86ea8d4 (1.271 LSB). A copy of the run folder
saved each cell's NW, EW, GW, NH and EH, the dummy's GWD and the cell nodes, with ``write``
after ``run``. Each cell's effective start and end come from a line fitted to C over 2.5 to
4.5 ns of its write and taken back to the levels before and after. Times are from P's rising
or falling edge at the bench source:

==========================  =======  =======  =======  =======
Cell                        0        1        2        3
==========================  =======  =======  =======  =======
GW falls past 0.7 V, ns     0.974    0.967    0.977    0.996
EH falls past 0.54 V, ns    1.731    1.784    1.800    1.738
Charge into VRST, mV        1.55     1.74     2.50     0.21
EW falls (end), ns          0.843    0.833    0.796    0.809
GW rises past 0.7 V, ns     1.357    1.348    1.289    1.306
Effective start, ns         1.230    1.225    1.258    1.209
Effective end, ns           5.248    5.249    5.223    5.236
Effective width, ns         4.018    4.024    3.965    4.027
==========================  =======  =======  =======  =======

The hold switch opened on TAKEN through the shared TB inverter and the cell's NAND and
inverter, all minimum size, and on the drawn array this took 0.74 to 0.82 ns longer than the
write path took to lower GW. For that time the write current went into C while C was still
tied to VRST through the 4 um switch near its threshold (EH 1.08 V, VRST 0.38 V at ss_cold).
The charge it took into VRST (the deficit against the fitted ramp between 1.25 and 2.3 ns)
varied between cells by 2.3 mV, about 0.9 LSB, and was largest in cell 2. The rest came from
the end. The 0.3 um XWIN pulled down XWDP and XWDN's gates, and its spread set 47 ps of EW's
fall. XWDP set another 22 ps. On the schematics the hold change alone did not help (below),
so there the end dominated. With the change, EH falls 0.67 to 0.69 ns after P in the same
sample, 0.1 ns ahead of GW.

What we tried
~~~~~~~~~~~~~

All figures are at ss_cold. Cellcharge spread is in LSB over the 3 samples. The charge bench
is run without mismatch (``--samples 0``) and gives the LSB and the bend. The first column
after the variant is the schematic spread.

=========================================  ===================  ===================  =================
Variant                                    Spread, schematic    Spread, drawn        Charge, drawn
=========================================  ===================  ===================  =================
86ea8d4                                    0.619/0.175/0.624    0.692/1.271/0.304    62.50 ps, 0.159
Hold on EW only                            0.340/0.663/0.761    0.243/0.855/1.139    62.10 ps, 0.332
Hold, XWIN 2u, XWDP 0.6u/0.13u             0.133/0.366/0.666    0.320/0.427/0.365    62.28 ps, 0.167
Hold, XWIN 2u, XWDP 2u/0.5u                0.125/0.171/0.404    0.487/0.566/0.398    62.15 ps, 0.179
Hold, XWIN 2u, XWDP 4u/0.5u                                     0.457/0.543/0.379
Hold, XWIN 1u/0.5u, XWDP 2u/0.5u                                0.718/0.896/0.292    62.11 ps, 0.235
Hold, XWIN 2u, XWDP 2u/1u                  0.191/0.149/0.231
Hold, XWIN 2u, XWDP 3u/0.75u               0.169/0.147/0.240
Hold, XWIN 2u, XWDP 2u/0.5u, wider NAND    0.141/0.171/0.369    0.264/0.620/0.246    62.39 ps, 0.142
and XWIP (kept)
=========================================  ===================  ===================  =================

- Slower pull-ups (2u/1u and 3u/0.75u) matched best on the schematics. They kept both
  cascodes on together for longer, and X fell by up to 90 mV, so the charge bench's bend on
  the schematics rose to 0.182 and 0.183 LSB at ss_cold sample 1 (0.130 before).
- A faster one (4u/0.5u) and a slow EW (XWIN 1u/0.5u) both lowered the drawn LSB and raised
  its bend.
- With the 0.6u/0.13u pull-up and a fast EW, XWDP's own spread moved the cells' GW rise by
  35 ps in schematic sample 3, though the drawn array happened to read well.
- Every variant with the old NAND and XWIP lowered the drawn LSB by 0.1 to 0.4 ps. With XWIP
  at 1.2u, GW fell past 0.7 V 0.1 ns later than before (1.07 to 1.11 ns against 0.97 to
  1.00 ns), while the dummy's gate passes 0.7 V at 0.94 ns. X then rose 25 to 28 mV at the
  start (19 to 21 mV before), and it was still 5 mV higher 1.5 ns into the write. The
  amplifier returns X over several ns, so a longer write took more of that charge, which
  steepened the code line. With the wider NAND and XWIP, GW passes 0.7 V at 0.77 to 0.80 ns,
  before the dummy's gate at 0.97 ns, X rises 14 to 16 mV, and the LSB is back within 0.1 to
  0.2 ps of 86ea8d4.

At 2.2 ns, NH is up 1.1 ns before EW falls (ss_cold, drawn), so the hold does not close again
after the shortest write. Note that the new devices shift the mismatch draws of every device
netlisted after them, so a sample before and after the change is not the same draw.

Results
~~~~~~~

Tree of 089d7ac with ``signoff sim signoff/array.toml cellcharge --corner C`` and
``signoff sim signoff/isrc.toml charge --corner C`` (both with ``-j 3``, ``--schematic`` for
the schematics, ``--samples 0`` without mismatch). The figures before are from the same
commands on 86ea8d4:

=====================================  ========================  ========================
Figure                                 86ea8d4                   089d7ac
=====================================  ========================  ========================
cell_spread, drawn, ss_cold            0.692/1.271/0.304         0.264/0.620/0.246
cell_spread, drawn, tt                 0.552/0.419/0.454         0.275/0.458/0.447
cell_spread, drawn, ff_hot             0.712/0.141/0.539         0.248/0.495/0.461
cell_spread, schematic, ss_cold        0.619/0.175/0.624         0.141/0.171/0.369
cell_spread, schematic, tt             0.239/0.391/0.458         0.232/0.167/0.515
cell_spread, schematic, ff_hot         0.357/0.661/0.491         0.353/0.308/0.945
no mismatch, drawn, ss/tt/ff           0.140/0.011/0.033         0.030/0.018/0.008
no mismatch, schematic, ss/tt/ff       0.023/0.017/0.025         0.012/0.016/0.031
charge LSB ps, drawn, ss_cold          62.27/62.53/62.44         62.22/62.44/62.44
charge LSB ps, drawn, tt               62.12/62.30/62.35         61.96/62.24/62.23
charge LSB ps, drawn, ff_hot           62.79/63.01/63.13         62.72/63.02/63.04
charge bend LSB, drawn, ss_cold        0.193/0.158/0.170         0.136/0.131/0.135
charge bend LSB, drawn, tt             0.120/0.125/0.150         0.129/0.149/0.132
charge bend LSB, drawn, ff_hot         0.088/0.120/0.104         0.114/0.134/0.133
charge LSB ps, drawn, no mismatch      62.50/62.31/62.99         62.39/62.10/62.90
charge bend LSB, drawn, no mismatch    0.159/0.136/0.103         0.142/0.017/0.113
charge LSB ps, schematic, ss_cold      62.80/62.19/62.80         62.79/62.13/62.80
charge bend LSB, schematic, ss_cold    0.130/0.103/0.090         0.126/0.105/0.099
=====================================  ========================  ========================

The worst drawn spread is now 0.620 LSB, so the row is met but not its aim of 0.5 LSB. The
charge bench's LSB is within 0.2 ps of what it was. Its bend is lower at ss_cold and up to
0.03 LSB higher at ff_hot.

What is left
~~~~~~~~~~~~

In the drawn ss_cold sample 2 (0.620 LSB) the effective widths still span 36 ps. The starts
span 27 ps: GW falls 0.768 to 0.800 ns after P, following NW's fall (14 ps) and EW's rise
(23 ps). The ends span 22 ps (GW passes 0.7 V 0.987 to 1.014 ns after P ends). The write
NAND and XWIP are now the devices to size or lengthen next.

In the schematic ff_hot sample 3 (0.921 LSB with the old NAND), the cells' ends agree within
4 ps, but cell 1 starts 32 to 44 ps early and X sits 5 to 7 mV lower during its write than
during the others. The spread that remains is in the write cascodes themselves: at l=0.13u
the 2 nm length draw moves their current by 1.5% at one sigma, and X's own capacitance gives
up or takes charge in proportion to how far X sits from where the dummy left it. A longer
write cascode has not been tried.


Model agreement after the read path
-----------------------------------

In the CI of 70f0649 the model read 0.69 to 1.20 LSB above the transistors over
the nine sweep intervals at tt (1.20 at 3.07 ns), against 0.13 to 0.51 LSB in
the CI of f4ae646, and its LSB was 62.62 ps against the transistors' 62.17 ps.
We traced it on `signoff sim signoff/hantic.toml agreement --corner tt` of
86ea8d4 (error 1.2028 LSB, as in that CI), with R added to the cells deck's
saved nodes for the trace only, by taking the model's pieces one at a time against cell 0's
waveform in the sweep:

- The model's written level was 2.2 to 2.9 mV above the cell's held level in
  the sweep at every interval, while the armed level agreed within 0.1 mV and
  the write slopes within 0.1% once the write was under way. The cells deck
  drove P and TAKEN from kit buffers with the same edges, but in the converter
  they come from the width generator, whose TAKEN follows P by 117 ps and
  whose P edges are sharper. On scratch copies of the cells deck, TAKEN 117 ps
  late took 0.9 mV off each write (the hold switch lets go of the cell later,
  while the write cascode is already turning on), and a sharper P another
  0.7 mV at equal width. The write start runs at 41 instead of 44 mV/ns from
  1.0 to 1.5 ns after P in the converter.
- Once the write matched, the model's LSB read 0.33% long. The share of the
  cell's swing that reaches RBUS came out 0.854 from the cells deck against
  0.860 from the start levels of the sweep's nine reads. In the cells deck
  RBUS stood 10 mV higher before the last three reads than before the first,
  because clearing cells 1 to 3 after their short reads, from mid-swing,
  kicked VCLR up by 27 mV, and the RBUS reset carried what was left of it
  into the next read. A converter's cell is cleared after a whole rundown,
  near VCLR.
- The comparator trips on RBUS, which runs down about 0.4 mV above the pair
  near the trip, so the cells deck's comparator fell 0.51 ns after the fit
  predicted (cmp_in_place_ns).

R's share was not a cause. R follows the cell 4 to 12 mV below it through the
read switch, and the share taken from cell 0's two levels includes it.

The fixes are in the model bench only:

- The cells deck takes P and TAKEN from hantic_wgen, with CLKTS, ARM and
  frames timed so that the writes are 5.8, 3.9 and 2.5 ns, and clears cells 1
  to 3 only at the end.
- The write fit skips the first 2 ns of P instead of 1 ns, so the hold
  switch's release falls into the write step. At ss_cold the write slope dips
  to 28 mV/ns 1.5 ns after P before it settles at 40 mV/ns, and the fit's
  residual was 270 uV with the old deck and 224 uV with the new one and a
  1.6 ns skip. With 2 ns it is 7 uV at ss_cold and 1.5 uV at tt.
- The referred scale is shifted so that the trip level stands where RBUS,
  not the pair, reaches it.

On the scratch refits of the same transistor sweep the error fell to 0.43 LSB
with the first two fixes and to 0.26 LSB with all three, and cmp_in_place_ns
to 0.18 ns. With the change, `signoff sim signoff/hantic.toml agreement --corner tt` read
0.283 LSB (model LSB 62.45 ps against the transistors' 62.17 ps,
cmp_in_place_ns 0.18) with a 1.6 ns write skip, and a refit of the same
waveforms with the committed 2 ns skip 0.284 LSB. The model bench at ss_cold
and ff_hot (`signoff sim signoff/hantic.toml model --corner C`) read
model_inl 0.187 and 0.106 LSB, dnl 0.050 and 0.043 LSB and model LSB 63.20
and 63.01 ps. In the CI of b8a7d52, with the storage cell of "Hold opening
and write end", the agreement read 0.46 LSB: the model lies 0.16 to 0.47 LSB
below the transistors, with an LSB of 62.08 ps against their 62.17 ps.

The rundown fit's residual at ss_cold stays at 221 uV, against 18 uV at
ff_hot and 28 uV at tt. At ss_cold the read switch conducts poorly near the
top of the swing (1.08 V and -20 C leave both its devices near threshold at
0.6 V), so R starts a read 116 mV below the cell and closes to 10 mV by its
end, while RBUS lags the cell by 70 mV 8 ns into the read. Both take charge
in a way that depends on the level, which the three-term rundown fits only
roughly. The transistor INL at ss_cold meets its limit (CI of 70f0649), so
this is recorded here and not changed.

Bench slips of the read-path change
-----------------------------------

- The xloop deck instantiates the array itself, and its port list was not
  given VRD when the array's ports changed, so every xloop run of the CI of
  70f0649 stopped on "Too few parameters for subcircuit type hantic_array".
  Cause: the ports were changed by an edit over the decks that matched the
  array's line in blocks.inc, while xloop feeds the array's VGW from its own
  node (vgwa). Fix (ed549b1): VRD in the xloop deck; at tt it reads 53.9
  degrees.
- The repeat bench's first timeline held each cell on VRST for 22 ns before its
  frame and left RUN low for 4 ns between reads, both shorter than the logic
  allows (33 ns and 36 ns). It read 0.72 LSB at ss_cold on the schematics from
  those two alone. Cause: the bench's brief gave 20 ns on VRST and 2 ns of BRST.
  Fix (70f0649): the timeline follows the logic's shortest times, from
  rtl/hantic_ctrl.sv (16-cycle clear, 16 cycles from WSEL to ARM, the clear
  before the next read).

- The first clean-clone CI of the cell spread change (b571003) stopped
  after the array's configuration, SIGNOFF FAIL, because the array's
  cell_spread row was met while its pending row still stood. Cause: the
  pending list was not updated after the helper's array runs. Fix
  (b8a7d52): the converter's cells bench was run at the three corners
  (0.22 to 0.60 LSB) and both cell_spread rows were removed.

Two-stage comparator
--------------------

The specification names a two-stage comparator, and the one of commit 643c0fd
had four gain stages. It now has two and an inverter:

- The input stage is unchanged: the cascoded pmos pair (w=40u l=0.5u each, 20
  uA) on 30 kOhm loads, gain about 6, with A and B 0.29 V above ground.
- The second stage is a pmos pair (w=3u l=0.25u, kept small because its
  gate-drain capacitance is multiplied onto B) on nine tail units, 22 uA, into
  an nmos mirror (w=2u l=2u). Its output E is the one high-impedance node,
  resting near VSSA.
- An inverter (nmos w=0.5u l=0.5u, pmos w=0.15u l=0.25u) drives OUT. Its nmos
  has the mirror's length, so its threshold follows the mirror's over the
  corners and the delay stays flat. Its pmos is weak because E rises only to
  the second tail's node (0.75 V at ff_hot, 1.32 V supply).

Figures of the cmp bench (`signoff sim signoff/hantic.toml cmp --corner C`,
the tree of c919a62 with each comparator), the offset bench
(`cmp_offset --samples 2`, 30 copies a sample) and the noise bench at tt:

==========================  ===========================  ===========================
Figure                      Four stages tt/ss_cold/ff    Two stages tt/ss_cold/ff
==========================  ===========================  ===========================
delay_ns                    2.90 / 2.91 / 2.97           3.23 / 3.26 / 3.39
fall_ns                     0.87 / 0.69 / 1.18           1.50 / 1.27 / 2.29
delay_fast_ns               2.57 / 2.58 / 2.64           2.98 / 2.99 / 3.12
recovery_ns                 1.53 / 2.43 / 1.26           1.24 / 1.78 / 1.15
power_uw                    60.3 / 46.8 / 76.0           54.4 / 44.5 / 65.1
vref_pp_mv                  1.58 / 1.09 / 2.02           1.57 / 1.09 / 2.01
trip offset, mV             -0.03 at tt                  +0.55 / +0.74 / +0.28
offset sigma, mV (tt)       1.17 and 1.14                0.87 and 0.90
offset sigma, mV (ss_cold)  1.00 and 1.00                0.78 and 0.83
input noise, uV (tt)        114.7                        113.1
==========================  ===========================  ===========================

It trips 0.3 to 0.75 mV before the crossing, which the delay includes and the
pedestal carries. An inverter sized to trip where E equals F slowed ff_hot to
3.7 to 4.1 ns, because its pmos never turns off there. An output nmos at
l=0.13u moved the trip point by 0.5 mV between corners (3.15 to 3.8 ns). A
larger mirror (w=3u) or a longer pair (l=0.4u) took the offset towards zero but
the delay to 3.6 to 4.1 ns, and a mirror of w=1u took the second pair out of
saturation at ff_hot. Ten second-stage units gave 3.02 to 3.09 ns at 47.2 uW at
ss_cold. The offset bench was not run at ff_hot.

Width generator
---------------

- The stop latch's input pass gate had its drain and gate swapped, which held
  the frame flip-flop reset. The pin order was corrected.
- The synchroniser loop was first closed by a pass gate sitting at
  mid-supply, which is nearly off at 1.08 V. Its regeneration time constant
  was about 500 ps at ss_cold. The loop switches now sit at the rails of a
  clocked inverter, and the time constant is 98 ps (meta bench, ss_cold).
- D was about 240 ps at ss_cold with a 3-high set stack, the q inverter and a
  pass gate in the path. A 2-high stack driving the loop from qb through a
  clocked inverter brought it to 112 ps, still over the 100 ps budget. The
  benches keep frames 150 ps clear of the falling CLKTS edge, so 38 ps of
  margin remains.
- A first ARM latch had a keeper strong enough to hold its node at 0.4 V, so
  frames were taken with ARM low. That latch was replaced.
- ARM rising during the frame's set pulse started P up to the pulse width
  late. The enable is now latched while FRAME is high, so such an ARM edge
  waits for the next frame. A band of about 30 ps per ARM edge remains where
  P starts up to 1 LSB late (raw deck at tt). Those frames reach the logic
  inside its 3-cycle guard after ARM, so they are counted as lost and their
  conversion is discarded.

d_cosim port width
------------------

A wrapper with one 43-bit output vector hung every transient. The Icarus shim
of d_cosim handles at most 32 bits a port (32 bits ran, 33 hung, in a
toggling test). The wrapper has one input vector and two output vectors, kept
in pin order.

Layout of the array and the current source
------------------------------------------

Both blocks are drawn by hand-placed gdstk scripts (``layout/hantic_array.py``,
``layout/hantic_isrc.py``) on a small set of primitives in ``layout/prims.py``.
``make layout`` writes the GDS under ``build/layout``. The logic of both blocks
sits in a pmos row over a channel of horizontal Metal2 tracks over an nmos row.
Pmos terminals drop to their track on Metal3 and nmos terminals rise on Metal1,
so the two rows never cross.

In the array the storage cell is one gdstk cell, hantic_cell, placed four
times at a 44.4 um pitch around its 40 um MIM, with a dummy MIM at each end
whose plates are both on VSSA and a grounded TopMetal1 shield between
neighbouring cells. The gate pre-rail (its switches, XRGP, the PD chain and
gates) sits right of the last cell, with XCGP beside the right dummy, so VGL
runs from cell 0's gate driver to the first switch and VGW only within that
group (5 fF of wiring). The
left edge column holds the read cascode, the read dummy, the shared TAKEN, BRST
and RUN inverters and the RBUS reset gate, and Y and VBNC stay inside it on
short tracks with ground on both sides. R, RBUS, VRST and X each run between
two grounded tracks, and CLR no longer lies beside VRST (0.017 fF a cell
against 3.61 fF). The top plate comes down on a Metal3 column that joins the
cell's C buses above and below its device rows ("Coupling into the read").

In the current source the 33 units fill a 5 by 7 core with unit 33 in the middle
and the right spare core site and a one-site ring as dummies (gate, drain and
source on VDDA). The sink mirror
is two rows of three-device strings, input and output cross-coupled between the
rows, with a dummy string at each row end. The mirror's follower, its bias sink,
XMCI and XMC33 sit at the far left, so NG is an 11 um track between grounded
tracks, and XRNG lies in its own strip between the mirror and the logic. XCNG
(60 by 60 um) covers the middle mirror strings and both rows alike, and the
amplifier's pair. The block is 171.2 by 169.5 um (29,017 um2).

The regulation amplifier sits in the logic rows right of the cascode logic and
the dummy's pre-rail group (x 43.0 to 119.0 um):

- XMA1 and XMA2 are two-finger segments in the order A B B A, with a one-finger
  dummy of the same size on VSSA at each end. Their sources (T1) are the outer
  strips of every segment, so the drains O1 and D2 see equal diffusion and metal.
- XMA3 and XMA4 are the two fingers of one Activ that share the VDDA strip,
  between pmos dummies on VDDA, above the pair.
- XMAB is the left spare site of the unit core's middle row, so it is a unit in
  every respect. Its drain NAB comes down to the logic rows on Metal3.
- XMA7, XMABN and XMA5 fill the nmos row left of XRZ and the pair, with XMA6
  above XMA7. XMDD is directly below the write dummy cascode.
- XCC, XRZ and XMA6 sit just right of XCNG. The feedforward pair XFS1 and XFS2
  and XFF sit next to the load and share one short FS track, so P and PB stay
  off O1 (under 0.07 fF each).

The amplifier inputs U33 and X each run between two grounded tracks, and each
gate of the pair rises straight from its segment to its track. VGW also runs
between grounded tracks. XDWN's source is VGLD, which reaches VGW only through
XSDW, and VGW passes no P, PB or PD gate on its way to the amplifier. VBNC runs
between a VSSA and a VDDA track. The only switching gate next to VGW is OPD on
XSDW itself, at 0.38 fF.

We draw XRZ after the kit's rppd PCell with b=0, one square contact in each head
instead of the contact bar, and EXTBlock over the body and both heads.

Wiring capacitance from ``signoff extract`` (Magic, capacitance only, the
blocks as merged at commit 1325f46) is mostly
well above the schematics' old estimates. The isrc figures are the total to
every other net, with the part to VSSA and VDDA in parentheses:

====================  =====================  ==========
Net                   Extracted              Estimate
====================  =====================  ==========
array C0 to C3        41.1 to 41.3 fF        20 fF
array GW0 to GW3      8.7 fF                 10 fF
array X               99 fF                  none
array RBUS            96 fF                  40 fF
isrc X                200.6 fF (116.4 fF)    60 fF
isrc U33              46.0 fF (38.4 fF)      none
isrc VGW              43.0 fF (34.1 fF)      none
isrc Y                69.3 fF (9.5 fF)       30 fF
isrc NIN              252.2 fF (196.7 fF)    20 fF
====================  =====================  ==========

The end cells' C nodes read 0.16 fF above the inner ones.

The first drawing of the amplifier failed DRC once: TopMetal1 of its load
capacitor (since removed) and XCC stood 1.64 um apart, under the kit's TopMetal1
spacing. The gap was widened to 4.4 um.

Bias decoupling
---------------

The bias block carried 54.8 pF of MIM (36,556 um2) against 7.2 pF in the four
cells. We sized each capacitor from the charge its line takes per event and
from the instant at which the line is used. The charges come from scratch
copies of the cellcharge run folder at tt (extracted array and current source)
with a 0 V source between the bias block and each line, integrated over each
event. The timeout case is the same deck with cell 0 run down for 510 ns, then
cleared for 128 ns before cell 1 is read.

One LSB of cell voltage is 2.68 mV at tt, 2.44 mV at ss_cold and 2.95 mV at
ff_hot (swing of the 5.79 ns write in the charge bench over 16 codes/ns). The
budget for each line is 0.1 LSB, 0.24 mV at ss_cold, at the instant the line is
used.

.. list-table::
   :header-rows: 1

   * - Line
     - Charge per event (tt)
     - Dip and recovery on the old capacitor
     - Used at
     - Now
   * - VRST
     - 4.3 fC at every CLR edge of any cell (3.6 fF of CLR to VRST wiring),
       4 fC at TAKEN's fall, 1.9 fC in the write, under 1 fC to arm a cleared
       cell
     - 0.2 to 0.3 mV, recovering with about 290 ns
     - P, which can come at any time
     - 20 pF, kept: the armed cell and VRST need 18 pF to hold a CLR edge
       just before P under 0.24 mV
   * - VREF
     - 4 to 7 fC in as a cell is connected (more for a fuller cell), 8 fC out
       over the rundown
     - +0.6 mV, then 0.13, 0.25 and 0.35 mV low at the decisions of codes 38,
       67 and 96
     - the decision
     - 10 pF, kept (1.5 pF tried, see below)
   * - VCLR
     - 50 fC from a freed cell 26 mV below VREF; cell and RBUS from 39 mV after
       a timeout
     - 3.3 mV, still 1.9 mV low at the end of a 16-cycle clear; 38 mV after a
       timeout, 2.1 mV high at the end of the 64-cycle clear
     - the end of the clear, and RBUS as the next read starts
     - 2.4 pF: 6.6 mV, 1.2 mV low at the end of the clear; 75 mV after a
       timeout, 2.1 mV high at the end
   * - VBPC
     - under 0.1 fC a write or read
     - 0.08 mV
     - unit 33's cascode, 0.02% of sink current a mV
     - 1 pF to VDDA and a 2.5 uA replica (was 3.75 pF and 20 uA)
   * - VBNC
     - 31 fC in at each read start and 46 fC out at its end (34 fF of RUN to
       VBNC wiring)
     - +15 and -23 mV, recovering with about 130 ns, so the next read starts
       13 mV low
     - Y through the rundown
     - 1.9 pF, kept
   * - VBCMP
     - 1 to 3 fC a read from the tail's drain
     - 1.3 mV, recovered by the decision
     - the decision
     - 1 pF, kept

The slow tail after a timeout belongs to VC0 (2.4 pF on the 140 kOhm
resistor), which the follower's gate capacitance disturbs through VGC. Both VC0
and VGC, and VR0 and VGR on the reference side, are unchanged.

Two trials did not hold:

- VREF at 1.5 pF let the connection kick (2 to 4 mV) decay with 20 ns, but the
  comparator's rundown current then held VREF 1 mV low at every decision. The
  pedestal rose by 0.36 codes, the cells' spread grew to 0.709, 0.597 and 0.773
  LSB (tt, ss_cold, ff_hot), the bend to 0.209 LSB at tt, the noise to 0.1148
  LSB (0.1121 before) and the integer error of convert to 0.76 LSB (0.46
  before).
- VBNC with four times the replica current recovered from the read-end dip by
  the next read (6.6 mV low instead of 13 mV), but the spread moved only from
  0.684 to 0.673 LSB in the probe deck, because VBNC reaches the code only
  through the charge on Y.

Figures without mismatch, before (the bias block of commit 77bc6a0) and after:

=============================  ============================  ============================
Figure                         Before tt / ss_cold / ff_hot  After tt / ss_cold / ff_hot
=============================  ============================  ============================
charge.lsb_ps                  62.29 / 62.75 / 62.93         62.25 / 62.74 / 62.95
charge.bend_lsb                0.177 / 0.146 / 0.146         0.195 / 0.158 / 0.145
cellcharge.spread_lsb          0.691 / 0.583 / 0.726         0.669 / 0.579 / 0.738
hold.droop_lsb (ff_hot)        0.086                         0.088
convert.error_lsb (tt)         0.46 (unrounded 0.707)        0.86 (unrounded 0.694)
noise.rms_lsb (tt)             0.1121                        0.1123
=============================  ============================  ============================

Every unrounded code of convert moved up by 0.05 to 0.08, which took cell 0's
5.7 ns frame across a half-code (98.0 to 98.5) and so raised the integer error
by 0.4 LSB, while the unrounded error fell.

VBPC sits 5.6 mV higher at tt (427.8 against 422.2 mV), because the replica's
short device now matches unit 33's cascode (w=1u) instead of two 4 um fingers.

The block now holds 29,604 um2 of MIM (44.4 pF) and 1,978 um2 of gate, against
36,556 um2 and 2,595 um2. With 1.5 um around each capacitor, three times the
gate area for the devices and 816 um2 for the two rppd resistors, the block is
estimated at 0.040 mm2 (0.050 mm2 before).

The runs (``--samples 0``, NAME given as before and after):

.. code-block:: sh

   signoff sim signoff/isrc.toml charge --corner C --samples 0 --out build/signoff/NAME_charge_C
   signoff sim signoff/array.toml cellcharge --corner C --samples 0 --out build/signoff/NAME_cellcharge_C
   signoff sim signoff/hantic.toml hold --corner ff_hot --samples 0 --out build/signoff/NAME_hold_ff_hot
   signoff sim signoff/hantic.toml convert --corner tt --samples 0 --out build/signoff/NAME_convert_tt
   signoff sim signoff/hantic.toml noise --corner tt --samples 0 --out build/signoff/NAME_noise_tt

Shorter whole-converter benches
-------------------------------

The gain, sweep and convert decks left 70 to 150 ns between the re-arm that
follows a read and the next frame, and the gain deck raised TEST only after
its third read, so the test pair began with an abort. Each frame now comes 12
ns or more after that re-arm, at the same phase of CLKTS, and TEST rises while
the third frame runs down. convert starts from the short start-up like the
others, and power adds the supply charge of one conversion and its re-arm
(88 to 400 ns) to the armed current (400 to 500 ns) over the rest of the 1 us
frame. Figures at tt: after, single runs without mismatch
(`signoff sim signoff/hantic.toml BENCH --corner tt --samples 0`, the tree of
f3d2ece, before the bias decoupling was resized); before, the same command on
77bc6a0 for gain, and the CI of c0ae733 for the others (sweep over its three
mismatch samples).

=======  =================  ================  =====================
Bench    Simulated          Figure before     Figure after
=======  =================  ================  =====================
gain     1.588 to 1.225 us  LSB 62.19 ps      LSB 62.25 ps
gain                        testmode 0.18     testmode 0.25 LSB
sweep    2.838 to 2.22 us   INL 0.10 to 0.17  INL 0.085 LSB
convert  1.54 to 0.985 us   0.46 LSB          0.46 LSB
power    1.088 to 0.5 us    0.296 mW          0.2955 mW
=======  =================  ================  =====================

The unrounded codes moved by up to 0.13 LSB, because a cell now rests for a
different time between its read and its next write. Slower clock edges (100
ps instead of 30 ps) were tried on a 300 ns copy of the gain run and gave the
same number of time points, so the edges stay at 30 ps.

Benches ending before their last read at ss_cold
------------------------------------------------

The clean-clone CI of 828fde1 failed because two of the shortened decks ended
too early at ss_cold. In gain the last rundown began at 1015.4 ns and had not
ended when the run stopped at 1225 ns, and in convert the last rundown began
at 859.4 ns against an end at 985 ns. The decks had been timed at tt, and every
read ends 8 ns later at ss_cold, where ARM also comes 8 ns later, so two gain
frames came only 4 to 6 ns after their ARM.

Fix (9f841ad): the second and third gain frames come 8 and 16 ns later (CLKTS
rises at 93, 289 and 541 ns), TEST rises at 565 ns, and each deck runs about 30
ns past its last VALID at ss_cold (gain 1.27 us, last VALID at 1237 ns; convert
1.035 us, last VALID at 1005 ns). Runs: `signoff sim signoff/hantic.toml gain
--corner ss_cold` (three samples, LSB 62.75 to 62.92 ps, testmode 0.26 to 0.43
LSB, conversion 232.4 ns) and `signoff sim signoff/hantic.toml convert --corner
ss_cold --samples 0` (0.34 LSB, unrounded 0.45).

Sink mirror memory after a timeout
----------------------------------

The timeout bench holds CMP high through one read of the held cell, as a
comparator that never trips would, and then checks a 2.2 ns frame into the same
cell against a 2.2 ns frame before the timeout. With the counter running to 255
(510 ns) the checked code came 2.0 LSB low at tt (unrounded 2.11) and 1.5 LSB
low at ss_cold (1.63), while the cell itself was back on VRST within 0.1 mV
before its ARM.

The cause is in the sink mirror of hantic_isrc. Once the cell falls below about
0.3 V the read cascode leaves saturation and Y follows the cell down, to 26 mV
at the end of the run. The mirror's output strings then sit in triode and draw
charge from the shared gate NIN, which fell 11.6 mV. When RUN fell the strings
gave the charge back and NIN overshot its rest level by 6.1 mV. NIN carries the
gates of 18 long devices (1,720 um2) and is driven only by unit 33's diode
loop, so the overshoot decays with about 270 ns, and at the checked read 200 ns later it was
still 2.9 mV high. The rundown ran 5% fast.

Two sizes of a floor clamp on RBUS (an NMOS follower from VDDA with its gate on
VBNC) were tried and not kept:

- w=1u l=1u held the cell at 0.19 V and Y at 0.16 V, and the error fell to
  0.36, 0.37 and 0.71 LSB unrounded (tt, ss_cold, ff_hot). At ff_hot, though,
  the trip point sits only 0.11 V above the clamp level, and the clamp's
  subthreshold current near the trip raised the pedestal from 4.49 to 7.71
  codes and the LSB from 62.89 to 63.55 ps.
- w=0.5u l=4u cost 0.12 ps of LSB and 0.68 codes of pedestal at ff_hot, but
  held the cell only at 0.09 V, and the error was 1.15 and 1.47 LSB unrounded
  at tt and ff_hot.

The 255-count figures come from `signoff sim signoff/hantic.toml timeout
--corner C` on the first, uncommitted version of the deck (the run to count
255, ending at 1185 ns), and NIN and Y from a scratch copy of the tt run folder that wrote
them as well. Each clamp was placed in hantic_core and in the block benches'
harness and run with the same command (w=1u l=1u at tt, ss_cold and ff_hot,
w=0.5u l=4u at tt and ff_hot), and with
`signoff sim signoff/hantic.toml gain --corner ff_hot --samples 0`; the gain
figures without a clamp come from a scratch copy of that gain run folder with
the clamp's instance removed.

The window between Y in a read (0.21 V) and the trip point (0.33 to 0.36 V) is
one or two decades of a follower's current, too little for a clamp that both
holds and does not leak.

Fix: the logic ends a run as a timeout at count 127 instead of 255 (TIMEOUT =
128 cycles). Full scale is about 110 counts at the slowest corner. The cell now
runs below its start level for at most about 180 ns instead of 430 ns. In a
scratch run at tt that released CMP at 555 ns, where the shorter timeout ends
the run, Y stayed above 0.14 V and NIN moved by under 1.2 mV. Figures of the timeout bench
(`signoff sim signoff/hantic.toml timeout --corner C`, with 128 cycles):

=========  =============  ===============  ==================  =============
Corner     Integer error  Unrounded error  Cell at run's end   VCLR dip
=========  =============  ===============  ==================  =============
tt         0.0 LSB        0.23 LSB         0.164 V             30.3 mV
ss_cold    0.5 LSB        0.21 LSB         0.200 V             26.3 mV
ff_hot     0.5 LSB        0.39 LSB         0.137 V             30.7 mV
=========  =============  ===============  ==================  =============

The bench also shrinks from 1.185 to 0.885 us. CI runs it at tt only.

Logic setup at the slow corner of the flow
------------------------------------------

The first run of the stock OpenROAD flow on hantic_ctrl (flow/run.sh, slow
corner 1.08 V and 125 C with a 5% derate) missed setup by 0.66 ns. The end of
a run was decided from the falling-edge CMP sample (cmp_h) in the half period
before the next rising edge, and that decision steers about 45 registers
(count, code, flags, selects and timers). The timeout compare,
count == TIMEOUT - 1, fed the same decision within a full period and missed
by 0.15 ns behind the buffers that the flow's repair had added. Clocking cmp_h
and the last reset flip-flop from the clock port ahead of the tree (a hand
edit after clock-tree synthesis) brought the worst slack to -0.156 ns, and
six floorplan and repair settings did no better (-0.17 to -0.25 ns).

Fix, in the RTL rather than in the flow: both CMP samples pass one more
rising-edge flip-flop (cmp_hr and cmp_sd) before the decision, the compares
against IGNORE and TIMEOUT are registered one cycle ahead (past_ignore and
at_limit), and the falling-edge flip-flops take their reset from the pin, so
that no release has to reach them in half a period. The flow then met setup
by 0.051 ns and hold by 0.107 ns with no violation, without the hand edit.
Every code is one count higher (latency 2.5 cycles instead of 1.5), and a
conversion takes 2 ns longer. The timeout still ends a run at count 127.

Model fit
---------

The model's parameters are fitted at each corner from model/cells.sp,
model/cmp.sp and model/wgen.sp (the model bench). Four fits failed first:

- The read slope came out 14% below the write slope. In a read, RBUS and the
  comparator's input add about 10% to the cell's capacitance, which a
  constant read step cannot express. Fix: cell 0 is read at two levels and
  the rundown is fitted in cell terms, with a cell-to-bus gain of about 0.90.
- At ss_cold RBUS lagged the cell by up to 16 mV in mid-swing, because the
  sense switch is weak at 1.08 V and -20 C, and the fit on RBUS gave a
  rundown bend sr1 of 18/V. Fix: the charge of the pair, gain x cell +
  (1 - gain) x RBUS, is fitted instead.
- The write slope taken during P was 0.75% steep, and the model's LSB read
  61.2 ps. The cell keeps charging for about 0.6 ns after P falls, by an
  amount that grows with the write. Fix: sw0 is scaled to the levels after
  the 6.5 ns and 2.5 ns writes, after which the write steps of all five
  writes agree within 0.1 mV.
- The width generator's bisection for D stopped before P had fallen (P
  falls up to 0.62 ns after CLKTS at ss_cold), and D came out as 485 ps. Fix:
  the deck runs to 11 ns. D now agrees with the meta bench (72, 112 and
  54 ps).

Taking the comparator delay from cell 0's own trip in the cells deck moved
the model 0.38 LSB away from the transistor sweep, so that figure is only
printed (cmp_in_place_ns) and the delay comes from model/cmp.sp. Most of that
trip difference was RBUS lagging the pair, which the fit now takes into the
trip level ("Model agreement after the read path").

The plan's slip for fault_model, the sink's read cascode gate on the wrong
bias, does not bend the sink enough to move the model's INL: the 26 um sink
mirror stays saturated behind any cascode gate level that the bias offers.
The planted fault is the RBUS clear switch on the wrong gate instead, which
leaks the cell into VCLR more strongly the higher it sits.

Bench run time against CI time
------------------------------

The clean-clone CIs of dd14d0a and 6cddbd5 took 212 and 207 CPU minutes
against a limit of 200. The whole-converter decks took about 145 of them, and
the block decks (cells, cellcharge, charge, hold) about 40. This machine runs
the same decks two to three times slower than the one of those CIs, so every
trial below was timed against its own control started at the same moment,
with the same number of runs beside it. The trials ran `signoff sim` on copies
of the tree of 2ae6499, each with one change applied. The ss_cold sample 3
runs are that run's deck from the CI of a71b875, with the setting edited in
and run by ngspice alone.

Trials on the gain deck at tt without mismatch, six runs at once:

==============================================  ======  ===========  ==========
Deck                                            CPU s   Time points  Iterations
==============================================  ======  ===========  ==========
as before (xtrtol 2, every vector kept)         942.6   36120        130832
saves only what it reads, logic inverters       860.4   36366        132121
the same at xtrtol 3                            780.1   31276        115806
the same with steps capped at 1 ns              761.8   30071        113063
the same with abstol 1e-10                      761.4   31275        112854
==============================================  ======  ===========  ==========

Saving only the vectors that the post reads took 3% off (ngspice held 570 MB of
vectors against 75 MB). Every logic output now reaches its block through one sg13g2_inv_2, fed by an inverting bridge, instead of an
sg13g2_buf_2, which removes 26 transistors that switch with every control
edge. At ss_cold sample 3 the inverters moved no unrounded code by more than
0.06 LSB and the LSB by 0.005 ps. The 1 ns cap and the abstol trial saved too
little to be worth checking further.

xtrtol 3 was the lead left open by the last CI, and failed. The reference is
the same deck at reltol 1e-4 with xtrtol 1. At tt the five unrounded codes
of the gain deck moved by up to 0.13 LSB against xtrtol 2 and the LSB by
0.03 ps, but at ss_cold sample 3 the first code read 0.36 LSB high and the
LSB 63.26 ps, against 62.89 ps at xtrtol 2 and 62.82 ps at the reference. The
CI of a71b875 showed it first (LSB 63.263 ps, test-mode 0.77 LSB). The cause
was traced no further than the codes: the looser truncation error alone moves
them, and most at ss_cold. Fix: the whole-converter decks stay at xtrtol 2.
xtrtol 5 and 7 read up to 0.4 LSB off at tt as well, and trap integration
at xtrtol 3 took 17% less CPU but read 0.26 LSB off, so neither was kept.

========================================  ==========================================  ========
gain, ss_cold sample 3                    unrounded codes (2.2, 4.0, 5.8, 2, 6 ns)    LSB ps
========================================  ==========================================  ========
reltol 1e-4, xtrtol 1 (reference)         45.879 74.695 103.182 38.342 102.301        62.824
xtrtol 2, kit buffers (before)            45.876 74.590 103.118 38.636 102.623        62.890
xtrtol 2, kit inverters (kept)            45.872 74.593 103.110 38.579 102.622        62.895
xtrtol 3, kit inverters                   46.232 74.836 103.138 38.773 102.828        63.263
========================================  ==========================================  ========

The block decks have no XSPICE device and keep ngspice's own truncation
tolerance, so their time step was held at the print step of 100 ps through
every rundown. Capped at 1 ns instead, four runs at once at tt:

==========  ========  ========  ==================================================
Bench       CPU s     CPU s     Figures, 100 ps cap against 1 ns cap
            100 ps    1 ns
==========  ========  ========  ==================================================
cells       175.9     84.1      codes within 0.018 LSB, spread 0.6669 and 0.6667
charge      125.3     49.9      codes within 0.043 LSB, LSB 62.247 and 62.259 ps
hold        171.9     61.0      droop 0.1102 LSB in both
==========  ========  ========  ==================================================

The model's cells deck (model/cells.sp) failed with the same cap. Its write
fit reads the cell's samples during one long P, and with fewer samples the
fitted bend sw1 went from 0.050 to 0.129 per volt (0.081 with a 250 ps cap,
0.108 with 500 ps) and the model's LSB from 62.13 to 61.99 ps. Fix: that deck
keeps the 100 ps cap.

signoff starts the runs in the order of the specification's rows, so the
agreement bench starts after about thirty other runs, and the sequence
benches, which are the project's own rows, last. Their end sets the wall time
of the converter's configuration, and eight runs at once leave fewer of them
waiting. The flow took 6 minutes here beside seven simulations, over its time
limit of 5, and now has 15; the model bench, three decks in one job, has 12.

CI time over the commits
------------------------

Times per run in the clean-clone CI runs of commits 43f4f6e and 4656fd0 on
2026-12-24 and of b8a7d52 and f4ae646 on 2026-12-23, eight runs at a time,
from each run folder's timestamps (start of the run to its last file). The CIs
of b8a7d52 and dd14d0a ran on a machine about twice as fast as the one of
f4ae646:

.. csv-table::
   :header: "Configuration", "Bench", "Runs", "Simulated", "43f4f6e", "4656fd0", "b8a7d52", "f4ae646"

   "array", "cellcharge", "9", "1.02 us", "74 to 88 s", "63 to 94 s", "33 to 49 s", "61 to 77 s"
   "hantic", "gain", "9", "1.27 us", "952 to 1006 s", "865 to 962 s", "412 to 502 s", "800 to 857 s"
   "hantic", "sweep", "3", "2.22 us", "1732 to 1756 s", "1522 to 1552 s", "738 to 754 s", "1289 to 1324 s"
   "hantic", "agreement (sweep deck, fit and model)", "1", "2.22 us and the model bench", "1844 s", "1601 s", "764 s", "1367 s"
   "hantic", "convert", "3", "1.035 us", "706 to 837 s", "647 to 715 s", "296 to 369 s", "572 to 635 s"
   "hantic", "restart", "1", "1.625 us", "1345 s", "1050 s", "552 s", "990 s"
   "hantic", "races", "1", "1.04 us", "886 s", "701 s", "380 s", "619 s"
   "hantic", "timeout", "1", "0.885 us", "726 s", "543 s", "300 s", "514 s"
   "hantic", "power", "1", "0.5 us", "394 s", "320 s", "155 s", "299 s"
   "hantic", "cells (cellcharge deck)", "9", "1.02 us", "84 to 96 s", "67 to 81 s", "35 to 39 s", "54 to 75 s"
   "hantic", "hold", "3", "1.14 us", "79 to 97 s", "86 to 97 s", "35 to 37 s", "61 to 65 s"
   "hantic", "repeat", "3", "block bench", "78 to 79 s", "95 to 101 s", "35 to 43 s", ""
   "hantic", "model (three block decks at once, fit, model)", "3", "", "369 to 478 s", "559 to 611 s", "263 to 302 s", "181 to 188 s"
   "hantic", "flow (OpenROAD, two threads)", "1", "", "327 s", "318 s", "172 s", "252 s"
   "hantic", "meta", "3", "48 short runs", "128 to 129 s", "92 to 105 s", "57 to 59 s", "108 to 117 s"
   "hantic", "noise, xloop, logic", "3, 3, 1", "", "under 20 s", "under 16 s", "under 10 s", "under 16 s"
   "hantic", "fault_wgen, fault_model, fault_logic, fault_history", "3, 3, 1, 1", "", "992 s for the four (the faults check)", "971 s for the four (the faults check)", "608 s for the four (the faults check)", "378 s for the first three"
   "isrc", "charge", "9", "0.76 us", "83 to 105 s (15 runs with the crossings)", "50 to 75 s (15 runs with the crossings)", "25 to 44 s", "48 to 70 s"
   "hantic", "mirror", "3", ".op and two .ac", "10 to 13 s", "9 to 12 s", "", ""

The clean-clone CIs of 61e8795 and 0cc6be6, both docs only after 2b0e934,
exited 0 in 75.2 and 78.7 minutes of wall time and 436.5 and 464.0 CPU
minutes, with gain 847 to 983 s a run, sweep 1458 to 1479 s, agreement 1486 s,
restart 1062 s, flow 313 s and meta 119 to 131 s in the first. They ran the
same benches on the same circuit as 2b0e934 (502.9 CPU minutes, below), so the
machine's speed alone moves the total by about 66 CPU minutes. The README,
Speed, gives the times per run of the CI of 61e8795.

The CI of 43f4f6e exited 0 in 86.6 minutes of wall time, from the start and
the end of its log; its CPU time was not recorded, as the line of
``/usr/bin/time`` did not reach the log. The durations of its runs, each from
its start to its last file, add up to 530 minutes, with up to ten processes on
eight cores. The benches that did not change took longer than in the CI of
4656fd0 (flow 327 against 318 s, meta 128 against 92 to 105 s, gain 952 to
1006 against 865 to 962 s on the same circuit), so the machine ran slower that
day. The model bench, whose cells deck now runs CLKTS only around its writes,
took 369 to 478 s against 559 to 611 s. The clean-clone CI of 2b0e934, which
after 43f4f6e changes only docs, gave the same figures and exited 0 in 86.1
minutes of wall time and 502.9 CPU minutes (user and system, from
``/usr/bin/time``), on a slower day still (flow 382 s, meta 151 to 159 s,
model 340 to 461 s). The project's CI of 85fb69f had stopped it at its 12
minutes at all three corners (design notes, "Model bench time-out in the
project's CI").

The CI of 4656fd0 exited 0 in 78.5 minutes of wall time and 445.6 CPU minutes,
on a machine that ran the flow and meta benches, which did not change, 1.85
and 1.7 times as long as the CI of b8a7d52, so it stands for about 240 to 260
CPU minutes there. Its circuit adds about 8% to a whole-converter run: a gain
run at tt took 821 CPU s against 760 s for the circuit of 2b7f325, the two
side by side on this machine. It also adds the mirror bench (under 12 s a run)
and six charge runs at the crossings.

The CI of b8a7d52 exited 0 in 41.5 minutes of wall time and 226.5 CPU minutes
(user and system, from ``/usr/bin/time``), on the faster machine: its
whole-converter runs took about as long as in the CI of dd14d0a (212.0 CPU
minutes and 35.4 minutes there). Since then the repeat bench and fault_history
were added, and the model bench's cells deck now runs the width generator with
CLKTS, which took it from about 1.5 to 3.7 minutes and the model bench to 263
to 302 s. With CLKCNT running as well it took 5.4 minutes (scratch copies of
the deck at tt, several at a time, while this change was made; not kept), so
CLKCNT is held low in that deck (design notes, "Model agreement after the read
path"). The clean-clone CI of bffa044, on the same benches, took 34.3 minutes
and 190.0 CPU minutes. The two runs differ by 36 CPU minutes with nothing
changed in what they simulate, so the 200 CPU minutes are met only in some
runs, and 30 minutes in none.

The CI of 70f0649, on the machine of f4ae646 with the read path, the two-stage
comparator and the repeat bench and its fault added, stopped after the
converter's configuration (model_agreement failed, so the current source's
configuration did not run) at 58.2 minutes and 364.4 CPU minutes. The CI of
f4ae646 exited 0 in 60.4 minutes of wall time and 351.9 CPU minutes (user and
system, from ``/usr/bin/time``). The meta, model and flow benches did not
change between the two CIs, and took 1.76 (flow), 1.91 (model) and 1.99 (meta)
times as long in this one, taking the middle of each range, so this machine
runs about half as fast. Scaled by those ratios, the CI would have taken 177
to 200 CPU minutes and 30 to 34 minutes on the machine of dd14d0a, against 212
CPU minutes and 35 minutes there before. That is an estimate, not a run: on
this machine the CI is over the limit of 200 CPU minutes and the aim of 30
minutes, and ci_time stays in signoff/pending.

Each bench was timed once at tt without mismatch before (commit 1565b93) and
after (commit 5db458d) the short start, on the first cut's circuit, with
``signoff sim signoff/hantic.toml BENCH --corner tt --samples 0 -j 1``, three
runs at a time. CPU time is the user and system time of the whole command,
from ``/usr/bin/time``:

.. csv-table::
   :header: "Bench", "Simulated", "CPU s", "CPU s per us"

   "gain, before", "2.1 us", "734", "349"
   "gain, after", "1.588 us", "507", "319"
   "sweep, before", "3.35 us", "1133", "338"
   "sweep, after", "2.838 us", "806", "284"
   "power, before", "1.6 us", "470", "294"
   "power, after", "1.088 us", "298", "274"

The figures moved by no more than about 0.015 LSB on one unrounded code, which
is the integration noise of the time step.

Since commit e601b07 the whole-converter decks solve with KLU and set
``xtrtol=2`` ahead of ``run``, against the trtol of 1 that d_cosim forces. On
a scratch copy of the gain deck cut to 500 ns (tt, no mismatch, three runs at
once), Sparse 1.3 at trtol 1 took 196 CPU s, KLU 178 s and KLU with xtrtol 2
144 s, with 15% fewer time points. KLU alone moved the second rundown crossing
by 185 ps (0.09 LSB) against Sparse 1.3, which is the resolution that reltol
1e-3 gives on the 1.39 mV/ns ramp (0.3 mV), so the shifts of 0.02 to 0.07 LSB
that had kept xtrtol at 1 in an earlier trial are inside what the benches
resolve. Checked with ``signoff sim`` on the new settings against runs of the
same circuit before them:

.. csv-table::
   :header: "Bench", "Before", "After"

   "gain, tt, no mismatch", "LSB 62.270 ps, test-mode error 0.264 LSB, full scale 226.386 ns", "62.254 ps, 0.247 LSB, 226.389 ns"
   "gain, ss_cold, samples 1 to 3", "LSB 62.84, 62.75, 62.92 ps; test-mode error 0.35, 0.26, 0.43 LSB", "62.83, 62.62, 62.86 ps; 0.34, 0.12, 0.13 LSB"
   "races, tt", "0 and 0", "0 and 0"
   "timeout, tt", "0.0 LSB (unrounded 0.23)", "0.0 LSB (0.22)"
   "restart, tt", "0.50 LSB", "0.50 LSB"
   "convert, ff_hot", "0.46 LSB", "0.46 LSB"

The block decks have no XSPICE device and keep trtol at its default. KLU gave
the cells bench the same codes and the same time as Sparse 1.3, so they keep
the default solver.

LSB at the crossings of supply and temperature
----------------------------------------------

Three samples of the charge bench on the crossings configuration at commit
2b7f325 (current source and array extracted) read an LSB of 63.57 to 63.85 ps
at ff, 1.08 V, 85 C and 61.36 to 61.76 ps at ff, 1.32 V, -20 C, both with
passives bcs, against 61.25 to 63.75 ps. Whole-converter runs read up to 64.12
ps and down to 60.90 ps there. The three sign-off corners pair 1.08 V with cold
and 1.32 V with hot, where the shifts with supply and with temperature partly
cancel.

Trace
~~~~~

We probed the schematic with scratch decks, not kept: an operating point with
cell 0 held by a source, written with P high and read with RUN and RSEL0 high,
and copies of the charge bench that wrote out X, U33, VGW and the cell, at tt,
ss_cold, ff_hot and five crossings. Three causes stood out.

- The static ratio. At ff and 85 C the sink mirror's gate NIN rests only
  0.207 V up, because the long mirror devices have a VT of about 0.2 V. The
  input cascode took the gate from its own drain and kept 26 mV across
  itself, in triode, so NA sat at 0.181 V while Y, under the read cascode,
  sat at 0.250 V. The sink ran 1.8% high, and two nanoseconds of read current
  against the write current gave 63.64 ps. Even at tt, where XMCI is
  saturated, NA lay 14 mV under Y.
- The write cascode's headroom. VBPC's self-cascode replica put the units'
  VSD at 0.205 V at ss_cold but 0.313 V at ff, 1.08 V, 85 C, so X rested
  0.767 V up there and the write cascode kept 0.14 V at the top of a
  full-scale write. The LSB rose 1.4% from 1.32 V to 1.08 V at ff and hot
  with the static ratio unchanged.
- The write's dynamic error. As a write began, the cell cascode's gate
  brought about 40 fC onto VGW's 1 pF and lifted it by 34 to 38 mV. X
  followed by about 17 mV and fell back through the write on the 26 MHz
  loop, 1.35 mV/ns at tt and 2.8 mV/ns at ff, 1.32 V, -20 C. X's 0.7 pF
  then gave 1 to 2.7% more charge to the cell than the units delivered, most
  at high supply and cold.

Two diagnostic runs with ideal elements (not a design) split the dynamic part.
With VGW driven by an ideal buffer from the amplifier's output the kick went,
but X then rose 2.2 mV/ns through the write, because the 0.13 um cascode
needs more VSG as its drain rises (gds/ID about 1/V) and the loop did not
follow within 6 ns: the LSB read 1.7 to 2.5% above the static ratio. With a
fast proportional term added around X and U33, X stayed within 0.4 mV and the
LSB read 0.5 to 0.7% above the static ratio at every corner, with a bend
under 0.02 LSB. Charge probes put what is left in the cell node's own
capacitance, which is larger while the write cascode conducts than in the read,
and in the read's marginal current at the top of the swing.

Fix
~~~

- The sink mirror's input cascode and unit 33's cascode now meet at NG, and
  a follower (XMLS, 8u/8u) drives the mirror gates NIN one VGS below it, so
  XMCI keeps 0.2 V or more. NA and Y agree within 0 to 14 mV in the operating
  point probe with the cell at 0.45 V (5 to 17 mV between reads, with R on VRD,
  in the mirror bench at the crossings), and the static
  ratio gives 62.38 to 62.49 ps over tt, ss_cold, ff_hot and five crossings.
  NG is a second integrating node in the mirror's loop, with NIN's 17 pF of
  gates behind the follower, so XRNG and XCNG (56 kOhm, 5.4 pF) put a zero
  under the crossover.
- VBPC's replica now drops part of the units' VSD across an rppd (XRPC,
  0.1 V) and the rest across a wider triode device, 0.18 V at ss_cold to
  0.26 V at ff_hot. The cells are 2.4 pF, so a full-scale write swings 0.2 V.
  The write cascode keeps 0.29 V at the top of a 6.15 ns write at ff, 1.08 V,
  85 C, 0.33 V at ss_cold and 0.41 V at tt.
- The gate drivers land the steering charge on a pre-rail. In the array,
  the four drivers' low rail VGL is on VGP (2 pF) from P until PD follows
  it, and then on VGW; VGP is tied back to VGW while idle. The dummy's driver
  has its own VGLD and VGPD, on VGW only while P and PD are both low. VGW has
  no load capacitor, and with 0.1 pF of Miller the X loop runs at 29 to 47
  MHz with 46.8 to 54.4 degrees (xloop, CI of 4656fd0 and the crossings run).
- While P is high an eighth of a unit moves from D2 to O1 (XFF, XFS1, XFS2),
  which ramps VGW down at about the rate the cascode's VSG needs, so X stays
  flat through the write.

What we tried
~~~~~~~~~~~~~

Every trial below ran the charge bench on the schematic, in scratch copies of
the cells, at tt, ss_cold, ff_hot and the crossings, unless it says otherwise.

- Pre-rail first cut: 2u rail switches and a PD chain of minimum inverters.
  PD rose 0.1 to 0.2 ns after P, before the gate had fallen, so the gate's
  charge went to VGW after all and VGW jumped 0.1 V: LSB 56 to 60 ps with a
  bend of 2 to 3.4 LSB. A 1u pre-rail switch stalled the gate at 0.95 V for
  1 ns (LSB 48 to 51 ps).
- One switch each way, driven from NAND and NOR of P and PD: bends within 0.1
  LSB and the LSB 0.6 to 1.4% above the static ratio. With the mirror,
  replica and cell changes added, a 2u dummy rail switch put the bends at
  -0.2 to -0.33 LSB; at 4u they were within 0.07 LSB.
- Residual ramp: X still climbed 1.2 mV/ns at ss_cold (1% on the LSB). A
  current into O1 during P, first from an ideal source (0.1 to 0.3 uA) and
  then steered from XFF, removed it; XFF went from 1.2u to 2.4u to centre the
  three corners.
- Ties: VGP always tied to VGW through 24 kOhm drained the cell's kick into
  VGW during the write. Tied only while idle, it was still 2 mV up for a cell
  written 60 ns later, and the first of four back-to-back cells read 0.15 LSB
  low at ss_cold; at 3 kOhm with a 4u switch the four agreed within 0.025
  LSB. The dummy's tie, switched off as P rose, put its own charge on VGW at
  the start of the write (VGW -70 mV): three samples at tt then spread the
  LSB over 1.2 ps, against 0.75 ps without that switch.
- Compensating half-size switches beside the rail switches, 4 to 8 pF of pmos
  gate on the pre-rails, 1 pF on T1 and 1 pF on U33 each moved the LSB by 1
  to 3% one way or the other, and were dropped.
- The mirror loop's first compensation (2.9 pF, 82 kOhm of rhigh) read 68 to
  76 degrees with the loop broken at NG by an inductor, but 45 degrees at
  ss_cold by Blackman's rule: the break had taken the follower's gate off NG.
  The mirror bench uses Blackman's rule.
- PD chain on the drawn blocks: with l=0.6u the chain's 6 to 10 fF of wiring
  a node put PD 2.2 ns after P at ss_cold, after a 2.2 ns write had ended,
  and the bend reached 1 LSB. At l=0.3u PD follows P by 0.55 to 1.24 ns and
  the gate settles within 20 mV of VGP in 0.59 to 0.88 ns. At l=0.4u ss_cold
  failed again (bend -0.84 LSB), so the margin at the slow corner is narrow.

Results
~~~~~~~

The clean-clone CI of 4656fd0 (SIGNOFF PASS on all three configurations) read
the LSB below. Every bench there has the current source and array extracted.

==============================  ===============  ===============  ===============
Bench, three samples            tt               ss_cold          ff_hot
==============================  ===============  ===============  ===============
gain (whole converter)          62.16 to 62.38   62.23 to 62.44   61.82 to 62.17
charge (before, CI of b8a7d52)  61.96 to 62.24   62.22 to 62.44   62.72 to 63.04
charge                          62.21 to 62.40   62.50 to 62.66   61.85 to 62.23
==============================  ===============  ===============  ===============

At the crossings, charge read 62.05 to 62.32 ps at ff, 1.08 V, 85 C and 62.08
to 62.46 ps at ff, 1.32 V, -20 C (row lsb_crossings, same CI). The whole
converter's row there is in doc/crossings.rst. The charge bench's bend reads
0.03 to 0.12 LSB at the corners and 0.01 to 0.15 LSB at the crossings (0.10 to
0.21 LSB at the crossings on ab6df2b), and the model now agrees with the
transistors within 0.14 LSB (0.46 before).

What is left
~~~~~~~~~~~~

- X is not held within 2 mV through the write (signoff/pending,
  x_hold_in_write). It dips by up to 49 mV at ss_cold as the gate hands over
  and recovers within about 2 ns; after that it no longer drifts with the
  cell.
- The PD chain's delay must fall between the gate's settling on the pre-rail
  and the end of the shortest write. On the drawn blocks it does at every
  corner and crossing run, but with little margin at ss (l=0.4u failed there).
- The cell spread with mismatch reads up to 0.71 LSB at ff_hot (0.51 before).
- The noise estimate rose from 0.11 to 0.15 LSB: the faster X loop lets more
  of the amplifier's noise into the write, and the follower adds to the sink.
- A whole-converter run takes about 8% longer (ci_time).

Model bench time-out in the project's CI
----------------------------------------

The project's CI of 85fb69f stopped after the converter's configuration: the
model bench had not finished within its 12 minutes at any of its three corners,
so model_inl and the stretch row dnl had no value and fault_model could prove
nothing. The same bench had ended in 559 to 611 s in the clean-clone CI of
4656fd0 here, eight runs at once. The project's CI of bffa044 had passed it
within the limit; that machine's core count and speed are not known here.

Cause: the model's cells deck is the bench's long pole (524 s of it at tt on
this machine, beside other scratch runs), and about 40% of its time went on
CLKTS, which ran through all 700 ns although only the five writes use it. The
4656fd0 circuit made the deck about 9% slower than that of 2b7f325 (481 s
there, side by side), on a bench that had little room left.

Fix: CLKTS runs in two bursts in that deck, up to 211 ns for the four writes
and from 497 to 519 ns for cell 0's second write, and is low through the reads.
P and TAKEN do not move while no frame comes, and VDDA is ideal, so the
toggling reached no cell. Side by side on copies of the deck at tt, the deck
took 303 s against 524 s. The fit moved little:

=========  ====================  ====================
Corner     wstep                 sw0, sr0
=========  ====================  ====================
tt         25 uV (0.012 LSB)     0.013%, 0.003%
ss_cold    75 uV (0.05 LSB)      0.04%, 0.05%
=========  ====================  ====================

With the bursts the whole bench took 412 to 428 s at tt, ss_cold and ff_hot,
the three run at once beside one scratch deck (``signoff sim ... model
--samples 0``), against 584 s at tt without them, beside other scratch runs.
At tt the model's INL read 0.1412 LSB in both, its LSB 62.468 against 62.474
ps and its DNL 0.0475 against 0.0464 LSB. At ss_cold and ff_hot the INL read
0.113 and 0.138 LSB and the DNL 0.050 and 0.067 LSB.

In the clean-clone CI of 43f4f6e (exit 0, SIGNOFF PASS on all three
configurations, eight runs at once) the bench took 369 to 478 s, against 559 to
611 s in the CI of 4656fd0, and read the model's INL 0.113 to 0.141 LSB, its
DNL 0.048 to 0.067 LSB and the agreement 0.141 LSB (0.137 before). fault_model
was caught again. The clean-clone CI of 2b0e934 (docs only after it) gave the
same figures, with the bench at 340 to 461 s.
