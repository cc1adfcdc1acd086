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
answers in 8.1 ns.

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

Layout of the array and the current source
------------------------------------------

Both blocks are drawn by hand-placed gdstk scripts (``layout/hantic_array.py``,
``layout/hantic_isrc.py``) on a small set of primitives in ``layout/prims.py``.
``make layout`` writes the GDS under ``build/layout``. The logic of both blocks
sits in a pmos row over a channel of horizontal Metal2 tracks over an nmos row.
Pmos terminals drop to their track on Metal3 and nmos terminals rise on Metal1,
so the two rows never cross.

In the array the four cells are translated copies at a 37 um pitch, with a
10 um dummy MIM at each end whose plates are both on VSSA. The left dummy column
also holds the shared TAKEN and BRST inverters and the RBUS reset gate. X, Y and
RBUS each run between two grounded tracks. The top plate leaves each capacitor
on a TopMetal1 tab and comes down on Metal3 to the cell's C track.

In the current source the 33 units fill a 5 by 7 core with unit 33 in the middle
and the right spare core site and a one-site ring as dummies (gate, drain and
source on VDDA). The sink mirror
is two rows of three-device strings, input and output cross-coupled between the
rows, with a dummy string at each row end. The block is 171.2 by 169.8 um
(29,068 um2). It was 163.8 um tall before the amplifier went in: the logic nmos
row is 2 um deeper for XMDD's 10 um fingers and the track channel holds eight
more tracks.

The regulation amplifier sits in the logic rows right of the cascode logic
(x 20.6 to 86.5 um, y 33.4 to 69.4 um):

- XMA1 and XMA2 are two-finger segments in the order A B B A, with a one-finger
  dummy of the same size on VSSA at each end. Their sources (T1) are the outer
  strips of every segment, so the drains O1 and D2 see equal diffusion and metal.
- XMA3 and XMA4 are the two fingers of one Activ that share the VDDA strip,
  between pmos dummies on VDDA, above the pair.
- XMAB is the left spare site of the unit core's middle row, so it is a unit in
  every respect. Its drain NAB comes down to the logic rows on Metal3.
- XMA7, XMABN and XMA5 fill the nmos row left of XRZ and the pair, with XMA6
  above XMA7. XMDD is directly below the write dummy cascode.
- XCL and XCC lie over the output stage. Their VGW plates meet in the gap between
  them over the VGW track, and XCC's top plate comes down on XRZ's lower head.

The amplifier inputs U33 and X each run between two grounded tracks, and each
gate of the pair rises straight from its segment to its track. VGW also runs
between grounded tracks. XDWN is the last logic nmos, so the VGW track leaves it
towards the amplifier without passing any P, PB, RUN or RB gate, and a grounded
Metal1 column separates XDRD's RUN gate from XDWN's VGW strip (it cut the
RUN to VGW capacitance from 0.25 fF to 0.01 fF). The only switching gate next to
VGW is PB on XDWN itself, at 0.10 fF.

We draw XRZ after the kit's rppd PCell with b=0, one square contact in each head
instead of the contact bar, and EXTBlock over the body and both heads.

Wiring capacitance from ``signoff extract`` (Magic, capacitance only) is mostly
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
