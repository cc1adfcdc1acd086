Crossings
=========

The three sign-off corners leave out four crossings of the specification's
ranges. We ran each block's shortest bench once at each of them, without
mismatch, with ``make -j4 crossings`` (``signoff sim crossings/crossings.toml
BENCH --corner CORNER --samples 0``) at commit ab6df2b on 2026-12-22, with the
drawn current source and array extracted and the other blocks on their
schematics. These runs are not part of CI.

=============  =====  ====  =======  =================
Crossing       Proc.  Temp  Supply   Resistors, caps
=============  =====  ====  =======  =================
ss_cold_hv     ss     -20   1.32 V   typical
ff_hot_lv      ff     85    1.08 V   typical
ss_cold_bcs    ss     -20   1.08 V   bcs
ff_hot_wcs     ff     85    1.32 V   wcs
=============  =====  ====  =======  =================

Every block worked at every crossing. No row of the specification was missed,
but two figures sit closer to their limits than at the corners.

Current source (charge bench, three intervals into cell 0):

=============  ========  ========  ============================
Crossing       LSB ps    bend LSB  X less U33, rest / write peak
=============  ========  ========  ============================
ss_cold_hv     61.97     0.16      0.4 mV / 12.0 mV
ff_hot_lv      63.62     0.15      0.6 mV / 18.1 mV
ss_cold_bcs    62.66     0.21      0.7 mV / 11.9 mV
ff_hot_wcs     63.00     0.10      0.5 mV / 18.7 mV
=============  ========  ========  ============================

ff_hot_lv reads 63.62 ps, inside the 63.75 ps limit but 1.8% long. It is the
corner where the X loop is slowest (21 MHz) and X still sits 17 mV high at the
end of a write, as the design notes describe under "LSB 2% long at tt".

X regulation loop (xloop bench):

=============  ===========  ========  =========  ===============
Crossing       Margin deg   UGF MHz   Gain dB    X offset at DC
=============  ===========  ========  =========  ===============
ss_cold_hv     51.5         30.6      51.2       0.43 mV
ff_hot_lv      56.5         20.7      47.3       0.68 mV
ss_cold_bcs    50.9         29.1      48.2       0.68 mV
ff_hot_wcs     56.6         21.6      49.5       0.50 mV
=============  ===========  ========  =========  ===============

Storage array (cellcharge bench, one 4.1 ns interval into each cell):

=============  ===============================  ==========
Crossing       Cells 0 to 3, unrounded codes    Spread LSB
=============  ===============================  ==========
ss_cold_hv     70.41, 69.93, 69.79, 69.64       0.76
ff_hot_lv      67.14, 66.80, 66.68, 66.54       0.60
ss_cold_bcs    70.12, 69.73, 69.58, 69.45       0.67
ff_hot_wcs     67.31, 67.02, 66.88, 66.74       0.57
=============  ===============================  ==========

The codes fall with the cell order at every crossing, without mismatch, so 0.6
to 0.8 LSB of the 1 LSB row is taken by the history that the design notes trace
under "Cell 0 reads high". The row stays open in signoff/pending.

Comparator and bias (cmp bench):

=============  ========  ==========  ===========  ========  ========  ========================
Crossing       Delay ns  Overdrive   Recovery ns  Offset    Power uW  VREF, VRST and VCLR less
                         mV                       mV                  VREF
=============  ========  ==========  ===========  ========  ========  ========================
ss_cold_hv     2.78      3.6         2.90         -0.02     64.1      0.358 V, 0.0 mV, 0.0 mV
ff_hot_lv      3.04      3.9         1.40         -0.04     57.6      0.367 V, 0.0 mV, 0.0 mV
ss_cold_bcs    2.81      4.0         3.58         -0.01     46.6      0.319 V, 0.0 mV, 0.0 mV
ff_hot_wcs     3.16      3.7         0.00         -0.05     76.2      0.407 V, 0.0 mV, 0.0 mV
=============  ========  ==========  ===========  ========  ========  ========================

At ff_hot_wcs the recovery reads 0 because OUT was already high when the cell
was connected, so there was nothing to recover from. VREF moves from 0.319 V
(bcs resistors) to 0.407 V (wcs resistors) with the rppd sheet resistance, and
VRST and VCLR follow it within 0.01 mV.

Width generator (meta bench):

=============  ==============  ========  ==========  ====================
Crossing       Window ps       D ps      tau ps      Longest settle ps
=============  ==============  ========  ==========  ====================
ss_cold_hv     3e-8            69.5      42.2        1469
ff_hot_lv      5e-8            74.1      40.8        1393
ss_cold_bcs    0.012           111.5     98.1        1798
ff_hot_wcs     7e-13, extr.    54.1      28.4        996
=============  ==============  ========  ==========  ====================

At ff_hot_wcs no frame offset settled later than 1 ns, so the window is
extrapolated from the fitted time constant, as at ff_hot. D reaches 111.5 ps at
ss_cold_bcs, inside the benches' 150 ps keep-out.
