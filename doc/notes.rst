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

The cmp bench (``signoff sim signoff/hantic.toml cmp --corner C``) gave:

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
--corner C --samples 2``, 30 copies a sample) read a sigma of 0.88 and 1.03 mV
at tt and 0.78 and 0.95 mV at ss_cold, about 3 mV at 3 sigma. The input pair
alone gives 2.1 mV at 3 sigma, and the second and third pairs most of the
rest. With mismatch each copy's offset moves its delay by about 0.85 ns per
mV. Three samples of the cmp bench at ss_cold (``--samples 3``) gave delays of
2.06, 3.22 and 4.08 ns.

The noise bench at tt read 115 uV of comparator noise against 193 uV before,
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

LSB 2% long at tt (open)
------------------------

The gain bench at tt with three mismatch samples read an LSB of 63.48 to
63.92 ps against the limit of 63.75 ps, so the charge delivered per
nanosecond of interval is about 2.2% short of 32 times the sink current. At
DC the ratio of the write current to the sink current is 31.9 (block trial
with the cell held at 0.35 to 0.65 V), so the loss is dynamic.

During a write the cell rises at 42 mV/ns and X follows it through the short
write cascode at about 0.047 V/V (its drain-induced barrier lowering). X
carries the drains of the 32 units, about 0.95 pF once their intrinsic
charge is counted, so 1.9 uA of the 79.6 uA goes into X instead of the cell
(77.7 uA seen in the trial at the same X and VBP as the DC point). The loss
is proportional to the cell's swing, so it is a gain error and not a
pedestal. A w=64u l=0.26u cascode only recovered 0.5%. A second, fixed
cascode under X would isolate the units, but it needs about 0.1 V that the
cell top line does not have at ss_cold.

A related effect was also found: every write steers about 40 fC of cascode
gate charge into VBPC. With the replica at 2.5 uA, VBPC sat 10 to 20 mV high
at the benches' frame rates. The VBPC replica now runs at 20 uA. This moves
X, which costs little current, so it does not cure the gain error.

Cell 0 reads high (open)
------------------------

In the cells bench the four cells take one 4.1 ns interval each, written 80 ns
apart, and are read back in order. Cell 0 reads 0.3 to 1.2 LSB above the lowest
of the other three in all nine runs (three corners, three samples), while cells
1 to 3 agree within about 0.5 LSB. The spread reached 1.16 LSB at ss_cold against a limit of
1 LSB. Cell 0 is the first cell written after 600 ns of idle start, so the
offset points at a pedestal that depends on history (charge steered into VBPC
and VRST by earlier writes, or the first write's start on a quiet X) rather
than at the cell itself. It has not been traced yet.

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
