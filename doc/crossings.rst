Crossings
=========

The three sign-off corners leave out six crossings of the specification's
ranges that we run. We ran each block's shortest bench once at each of them,
without mismatch, with ``make -j8 crossings`` (``signoff sim
crossings/crossings.toml BENCH --corner CORNER --samples 0``) at commit 4656fd0
on 2026-12-24, with the drawn current source and array extracted and the other
blocks on their schematics. The whole converter's LSB at the last two, with
three samples, comes from ``make crossings-lsb`` (``signoff run
crossings/crossings.toml``, its row lsb_crossings_gain) on the same commit
with crossings/crossings.toml made of kind models (as it is now), which ended
SIGNOFF PASS.
These runs are not part of CI. The current source's configuration runs the
charge bench's LSB at the last two crossings, with three samples, in CI
(row lsb_crossings).

===============  =====  ====  =======  =================
Crossing         Proc.  Temp  Supply   Resistors, caps
===============  =====  ====  =======  =================
ss_cold_hv       ss     -20   1.32 V   typical
ff_hot_lv        ff     85    1.08 V   typical
ss_cold_bcs      ss     -20   1.08 V   bcs
ff_hot_wcs       ff     85    1.32 V   wcs
ff_hot_lv_bcs    ff     85    1.08 V   bcs
ff_cold_hv_bcs   ff     -20   1.32 V   bcs
===============  =====  ====  =======  =================

Every block worked at every crossing, and no row of the specification was
missed: without mismatch at the six crossings, and with three samples of
mismatch for the LSB at ff_hot_lv_bcs and ff_cold_hv_bcs.

Whole converter (gain bench, three samples):

===============  ================  =====================  ====================
Crossing         LSB ps            Test-mode error LSB    Full scale ns
===============  ================  =====================  ====================
ff_hot_lv_bcs    61.95 to 62.27    0.05 to 0.24           226.4 to 228.4
ff_cold_hv_bcs   62.19 to 62.58    0.18 to 0.58           230.3 to 232.4
===============  ================  =====================  ====================

Current source (charge bench, three intervals into cell 0). X less U33 is
given at rest, at its lowest and highest in the 5.8 ns write, and at the end of
that write:

===============  ========  ========  =====================================
Crossing         LSB ps    bend LSB  X less U33: rest, low, high, end (mV)
===============  ========  ========  =====================================
ss_cold_hv       62.82     0.03      3.4, -34.2, 4.5, 0.1
ff_hot_lv        62.30     0.07      4.8, -17.0, 9.9, 5.9
ss_cold_bcs      62.98     0.15      4.5, -31.8, 5.0, 0.6
ff_hot_wcs       62.17     0.01      4.4, -14.0, 11.2, 4.7
ff_hot_lv_bcs    62.30     0.06      4.8, -14.8, 9.7, 5.0
ff_cold_hv_bcs   62.37     0.13      3.2, -18.0, 9.5, -1.3
===============  ========  ========  =====================================

X rests a few mV above U33 because the write feedforward's current sits in the
amplifier's diode side while P is low. The low figure is the dip as the gate
hands over, which is deepest at ss.

X regulation loop (xloop bench):

===============  ===========  ========  =========  ===============
Crossing         Margin deg   UGF MHz   Gain dB    X offset at DC
===============  ===========  ========  =========  ===============
ss_cold_hv       49.9         43.5      50.6       -3.10 mV
ff_hot_lv        51.3         29.0      45.1       -4.38 mV
ss_cold_bcs      49.6         33.6      39.4       -2.78 mV
ff_hot_wcs       54.1         31.7      49.0       -4.26 mV
ff_hot_lv_bcs    47.9         29.8      43.8       -4.38 mV
ff_cold_hv_bcs   46.9         47.0      51.7       -3.16 mV
===============  ===========  ========  =========  ===============

The bench holds P high, so the feedforward current sits in O1 and X rests
below U33. The margin is least at ff_cold_hv_bcs here, 46.9 degrees, about
as at ff_hot in CI (46.8 degrees), against the row's 45.

Sink mirror's follower loop (mirror bench):

===============  ===========  ========  =========  ===========
Crossing         Margin deg   UGF MHz   Gain dB    NA less Y
===============  ===========  ========  =========  ===========
ss_cold_hv       72.5         1.39      57.1       15.0 mV
ff_hot_lv        74.0         0.77      54.2       9.2 mV
ss_cold_bcs      71.5         1.27      50.6       17.3 mV
ff_hot_wcs       77.2         0.81      54.6       5.5 mV
ff_hot_lv_bcs    69.2         0.75      54.1       13.8 mV
ff_cold_hv_bcs   69.8         1.30      58.5       10.9 mV
===============  ===========  ========  =========  ===========

NA less Y is taken between reads, with R on VRD. In a read R follows the cell,
0.35 to 0.6 V, closer to the input cascode's drain NG.

Storage array (cellcharge bench, one 4.1 ns interval into each cell):

===============  ===============================  ==========
Crossing         Cells 0 to 3, unrounded codes    Spread LSB
===============  ===============================  ==========
ss_cold_hv       68.29, 68.28, 68.27, 68.26       0.027
ff_hot_lv        68.38, 68.35, 68.35, 68.36       0.025
ss_cold_bcs      65.57, 65.57, 65.54, 65.54       0.032
ff_hot_wcs       70.61, 70.59, 70.59, 70.60       0.021
ff_hot_lv_bcs    68.53, 68.53, 68.53, 68.53       0.009
ff_cold_hv_bcs   70.94, 70.94, 70.93, 70.93       0.011
===============  ===============================  ==========

Without mismatch the four cells agree within 0.04 LSB; what the cell spread
row sees with mismatch comes from the cells' own devices.

Comparator and bias (cmp bench):

===============  ========  ==========  ===========  ========  ========  ========================
Crossing         Delay ns  Overdrive   Recovery ns  Offset    Power uW  VREF, VRST and VCLR less
                           mV                       mV                  VREF
===============  ========  ==========  ===========  ========  ========  ========================
ss_cold_hv       3.47      3.4         0.99         0.23      60.3      0.358 V, 0.0 mV, 0.0 mV
ff_hot_lv        2.92      2.9         1.60         1.02      49.1      0.367 V, 0.0 mV, 0.0 mV
ss_cold_bcs      3.01      3.3         1.84         1.01      44.8      0.319 V, 0.0 mV, 0.0 mV
ff_hot_wcs       3.84      3.5         1.01         0.18      64.7      0.407 V, 0.0 mV, 0.0 mV
ff_hot_lv_bcs    2.68      2.9         1.67         1.26      49.2      0.333 V, 0.0 mV, 0.0 mV
ff_cold_hv_bcs   3.41      3.7         0.49         -0.15     65.2      0.326 V, 0.0 mV, 0.0 mV
===============  ========  ==========  ===========  ========  ========  ========================

The bench's cells are 2.4 pF, as in the array, so its ramps are 1.04 mV/ns
and twice that. VREF moves from 0.319 V (bcs resistors) to 0.407 V (wcs
resistors) with the rppd sheet resistance, and VRST and VCLR follow it within
0.02 mV.

Width generator (meta bench):

===============  ==============  ========  ==========  ====================
Crossing         Window ps       D ps      tau ps      Longest settle ps
===============  ==============  ========  ==========  ====================
ss_cold_hv       3e-8            69.5      42.2        1469
ff_hot_lv        5e-8            74.1      40.8        1393
ss_cold_bcs      0.012           111.5     98.1        1798
ff_hot_wcs       7e-13, extr.    54.1      28.4        996
ff_hot_lv_bcs    5e-8            74.1      40.8        1393
ff_cold_hv_bcs   2e-15, extr.    48.8      23.7        799
===============  ==============  ========  ==========  ====================

At ff_hot_wcs and ff_cold_hv_bcs no frame offset settled later than 1 ns, so
the window is extrapolated from the fitted time constant, as at ff_hot. The
width generator has no resistor or capacitor of the kit, so ff_hot_lv and
ff_hot_lv_bcs read alike. D reaches 111.5 ps at ss_cold_bcs, inside the
benches' 150 ps keep-out.
