HANTIC datasheet
================

HANTIC is a time-to-charge interval converter on IHP SG13G2 for the
packet-timestamp unit of an Ethernet switch. It measures the interval between
a frame-start edge and the 250 MHz timestamp clock CLKTS and returns a code of
62.5 ps a step, which gives the timestamp unit's coarse count sub-clock
precision.

A current I charges one of four 2.4 pF cap_cmim cells for the interval. The
logic later connects the cell to a sink of I/32 and counts the 500 MHz
counter clock CLKCNT until the comparator sees the cell back at its start
level. The LSB is Tcnt x (I/32) / I = 2 ns / 32, a current ratio, so neither
the capacitor nor the absolute current enters it, and there is no trim. Four
cells let frames arrive while an earlier one is still being read.

The analog blocks are sg13_lv transistors and the kit's cap_cmim. The control
logic, hantic_ctrl, is synthesisable SystemVerilog that runs on CLKCNT.

Where the figures come from
---------------------------

Every figure names its run and its source:

- *extracted*: the current source and the storage array from their drawn
  layouts, extracted with capacitance, with the bias, comparator and width
  generator on their schematics with estimated wire loads. Every transistor
  figure of the converter is of this kind, because every configuration
  simulates the drawn blocks' extracted netlists.
- *model*: the real-number SystemVerilog model, fitted at the same corner
  from block benches of the same netlists.
- *RTL*: the logic in Icarus.

Transistor and model figures come from the clean-clone CI run named under
each table, which runs ``signoff run`` on every configuration at tt (1.20 V,
27 C), ss_cold (ss, 1.08 V, -20 C, passives wcs) and ff_hot (ff, 1.32 V,
85 C, passives bcs). Rows with mismatch give the range over three fixed-seed
samples.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - analog supply, 1.08 to 1.32 V
   * - VDDD
     - supply
     - logic supply, equal to VDDA
   * - IREF
     - input
     - reference current, 10 uA into the pin
   * - FRAME
     - input
     - frame-start edge; the interval runs from its rise
   * - CLKTS
     - input
     - 250 MHz timestamp clock
   * - CLKCNT
     - input
     - 500 MHz counter clock, rising edges aligned with those of CLKTS
   * - RST_N
     - input
     - reset, low for at least 16 CLKCNT cycles
   * - HOLD, HCELL[1:0]
     - input
     - hold mode: every conversion uses cell HCELL
   * - TEST
     - input
     - test mode: the logic launches 2 ns and 6 ns intervals itself
   * - CODE[8:0]
     - output
     - count and half-code bit, 0.5 LSB a step in bit 0
   * - CELL[1:0]
     - output
     - cell that held the interval
   * - VALID
     - output
     - one CLKCNT cycle high with a new code; code and flags hold until the next
   * - TIMEOUT
     - output
     - the comparator did not fall within 127 counts
   * - TFLAG, TLONG
     - output
     - test-mode code, and which of the pair (TLONG for 6 ns)
   * - LOST[7:0]
     - output
     - frames lost in the dead time or with four full cells, saturating
   * - STOP
     - output
     - strobe 3 CLKCNT cycles after the CLKTS edge that ended the interval,
       for the coarse count

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - VDDA, VDDD
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - IREF (source impedance 10 MOhm, 2 pF or more)
     -
     - 10 uA
     -
   * - CLKCNT, CLKTS
     -
     - 500 MHz, 250 MHz
     -
   * - Interval (set by the width generator)
     - 2 ns plus D
     -
     - 6 ns plus D

Electrical characteristics
--------------------------

Figures from the clean-clone CI run of commit 61e8795 on 2026-12-25 (SIGNOFF
PASS on every configuration), with the current source and the storage array
extracted and the other blocks on their schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - LSB, from a line through three intervals (gain)
     - 61.25 to 63.75 ps
     - 62.16 to 62.38
     - 62.23 to 62.44
     - 61.82 to 62.17
   * - INL, nine intervals 2.15 to 5.85 ns (sweep)
     - 1 LSB
     - 0.17 to 0.26
     -
     -
   * - Cell spread, four cells for one interval (cells)
     - 1 LSB
     - 0.41 to 0.65
     - 0.21 to 0.64
     - 0.53 to 0.68
   * - Test-mode difference against the gain line (gain)
     - 1 LSB
     - 0.12 to 0.17
     - 0.06 to 0.27
     - 0.07 to 0.20
   * - Full-scale conversion, interval start to VALID (gain)
     - 250 ns
     - 228.4 to 230.4
     - 228.4 to 230.4
     - 230.4 to 232.4
   * - Metastable window of the width generator (meta)
     - 15 ps
     - 3e-8
     - 0.012
     - 4e-13
   * - Decision offset D (meta bench, 30 ps edges through 100 ohm)
     -
     - 72 ps
     - 112 ps
     - 54 ps
   * - Droop, fourth cell of a full-scale burst (hold)
     - 0.25 LSB
     - 0.023
     - 0.021
     - -0.022 (a rise)
   * - Single-shot noise, .noise estimate (noise)
     - 0.4 LSB rms
     - 0.147
     - 0.147
     - 0.154
   * - Whole converter, five frames against 16 codes/ns (convert)
     - 2 LSB
     - 0.56
     - 0.34
     - 0.16
   * - One interval after a quiet spell, during writes, after a full-scale
       read (repeat)
     - 0.25 LSB
     - 0.128
     - 0.179
     - 0.105

The cell spread is what mismatch leaves between the four cells' writes, with
their hold switches opened by the write path ahead of the write and the write
ended on matched devices. A system that needs better than 0.6 LSB across
cells should use hold mode, in which every code comes from one cell. The LSB
also holds at the crossings of supply and temperature that the three corners
leave out: 62.05 to 62.32 ps at ff, 1.08 V, 85 C and 62.08 to 62.46 ps at ff,
1.32 V, -20 C (passives bcs, charge bench of the drawn current source, same
CI run). The noise figure is
an estimate from .noise of the integrator and the comparator, because
ngspice has no periodic noise analysis and its devices are silent in a
transient.

D is referred to the FRAME and CLKTS pins as the meta bench drives them, with
30 ps edges through 100 ohm. It has not been measured with other drives,
such as kit buffers, whose slower edges can move it.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - FRAME to VALID
     - 34.9 ns + 32.2 x interval at tt, 223 ns at 5.85 ns
     - sweep at tt, run datasheet_sweep of 4656fd0 (Plots)
   * - Full-scale conversion, interval start to VALID
     - 230.4 ns at tt, 230.4 ns at ss_cold, 232.4 ns at ff_hot (worst sample)
     - gain, CI of 61e8795
   * - STOP after the CLKTS edge that ended the interval
     - 3 CLKCNT cycles
     - RTL, logic bench
   * - Dead time, P falling to ARM again (cells free)
     - 25.9 CLKCNT cycles at the shortest
     - RTL, logic bench
   * - Hold mode, VALID to ARM again
     - 68 ns (164 ns after a timeout)
     - RTL cycle counts; timeout, CI of dd14d0a
   * - Guard: frames seen this soon after ARM rises are counted lost
     - 3 CLKCNT cycles
     - RTL
   * - Timeout: a rundown with no comparator fall ends at
     - count 127, then the cell is cleared for 64 cycles
     - RTL
   * - Reset to first ARM (256-cycle clear of every cell)
     - 551 ns at tt
     - restart, CI of dd14d0a

The 551 ns from reset to the first ARM holds once the bias has settled.
After power-up VBP comes within 0.1 mV of its rest about 15 us after IREF,
and VBNC, VREF, VRST and VCLR 16 to 18 us after it (power-up deck at tt on
commit 2ae6499, design review RV-11). Codes taken before then are not
accurate. The power-up time of the current circuit is not measured yet
(signoff/pending, powerup).

A frame is taken while ARM is high and TAKEN low. Its interval ends at the
CLKTS rise that follows the first CLKTS fall later than the frame plus the
decision offset D, so it lies between 2 ns plus D and 6 ns plus D. Frames
that arrive while ARM is low (in the dead time, or with four full cells) are
counted in LOST.
The cells are read oldest first, and each read is followed by a 16-cycle
clear.

In test mode (TEST high) FRAME is ignored, and the logic launches a 2 ns and
then a 6 ns pulse from rising CLKCNT edges into the held cell, each read
before the next. Both codes carry TFLAG, the second TLONG. Their half-code
difference against the LSB line's prediction for 4 ns tests the gain without
an external interval, because the launcher's own offsets cancel.

Power and area
--------------

Analog supply power at one million conversions a second, one full-scale
conversion in each microsecond: 0.303 mW at tt (limit 0.5 mW, power bench,
CI of 61e8795). IREF's own 10 uA is supplied from outside and is not counted.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - How
   * - hantic_isrc
     - 171.2 x 169.5 um
     - drawn
   * - hantic_array
     - 245.4 x 83.7 um
     - drawn
   * - hantic_bias
     - about 0.040 mm2, most of it 44 pF of MIM decoupling
     - estimated
   * - hantic_cmp, hantic_wgen
     - 17 and 112 small devices
     - not drawn

Model
-----

A real-number SystemVerilog model (model/hantic_model.sv) stands for the
analog core as the logic sees it. Its parameters are fitted at each corner
from block benches of the same netlists (current source and array with the
bias, comparator and width generator, CLKTS running only around the writes
and CLKCNT held low; the comparator alone; the width generator alone), and
it runs around the RTL in Icarus. Figures from the clean-clone CI run of
commit 61e8795.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Model INL, nine intervals (model)
     - 1 LSB
     - 0.141
     - 0.113
     - 0.138
   * - Model LSB (model)
     -
     - 62.47 ps
     - 62.80 ps
     - 62.06 ps
   * - Model against transistors, nine intervals (agreement)
     - 1 LSB
     - 0.141
     -
     -
   * - DNL, code density of 4096 intervals, nominal fit (model, stretch)
     - 0.2 LSB
     - 0.048
     - 0.050
     - 0.067

The model reads within 0.141 LSB of the transistors over the nine intervals at
tt, and its LSB lies within 0.05% of the transistors' (62.50 ps in the same
agreement run). The DNL comes from the nominal fit at each corner. Mismatch fitted from the
samples is not built, so it holds no cell-to-cell or sample-to-sample
spread.

Logic
-----

hantic_ctrl runs on CLKCNT. Its self-checking bench around the model gave 0
failures and its reset test 0 unknown outputs (logic bench, CI of 61e8795).
The kit's stock OpenROAD flow, timed after routing at its slow (1.08 V,
125 C) and fast (1.32 V, -40 C) corners with a 5% derate, gave a worst setup
slack of 0.051 ns, a worst hold slack of 0.107 ns and no
violations (flow bench, same run).

Plots
-----

Made by ``make datasheet-plots`` (doc/plots.py) at commit 4656fd0, from the
sweep at tt and the cells bench at each corner without mismatch, on
extracted netlists.

.. image:: transfer.png

Transfer curve and INL of one held cell. INL is the unrounded code against
its least-squares line.

.. image:: conversion_time.png

Conversion time from the frame edge to VALID against the interval.

.. image:: cell_spread.png

The four cells' codes for one 4.1 ns interval, less their mean, without
mismatch. They agree within 0.05 LSB; the spread of the cell spread row comes
from mismatch.

.. image:: hantic_isrc.png

Layout of the current source (layout/hantic_isrc.py).

.. image:: hantic_array.png

Layout of the storage array (layout/hantic_array.py).
