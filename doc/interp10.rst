interp10
========

interp10 is the analog front end of the ten-fold interpolator. Two resistor strings shift the quadrature inputs into twenty taps 9 degrees apart, and twenty comparators with hysteresis mark each tap's crossings of VREF, so one input period gives forty edges. The README describes its ports and its layout, ``doc/comparator.rst`` the comparator and ``doc/bias.rst`` the bias. This page covers the edges at 300 kHz, the highest input frequency of the specification.

The edges at 300 kHz
--------------------

The edges bench, ``benches/edges.sp``, drives SIN, COS and SINB with 300 kHz quadrature of 0.4 V amplitude about VREF for three periods. Each comparator's edge lags its tap's crossing by 25 to 37 degrees, so the bench judges the one period that starts with the first rising edge of QS0 in the second period. It prints these figures.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - ``in_order``
     - the number of the period's forty edges that arrive each exactly once and in the order of their taps, which row ``order_300k`` holds at 40
   * - ``idd_ua``
     - the mean current drawn from VDD over the period, which row ``block_current`` holds to at most 500 uA
   * - ``gap_min_deg``
     - the smallest spacing of two successive edges, in degrees of the input period
   * - ``edge_err_deg``
     - each edge's place, in degrees after QS0's rising edge, less its ideal place of 9 degrees per edge

The deck's comments give the exact rules. You run the bench on the extracted block at one corner with

::

    signoff sim signoff/taps.toml edges --corner tt --samples 0

RESULTS

Why the edges lag
-----------------

An edge comes later than its tap's crossing for three reasons. The hysteresis moves each threshold by half its width, which at a tap of amplitude A is a lag of asin(VH / 2A), about 1.7 degrees at tap 0 and 2.3 degrees at tap 5 for a hysteresis of 23 mV. The comparator then takes about 210 ns from its threshold to its output at these slopes, about 23 degrees at 300 kHz, and a little longer at the slower taps. Last, the comparators' inputs load the strings, so at 300 kHz an inner tap lags its 1 Hz phase by up to about 2 degrees, which the tap_phase row, measured at 1 Hz, does not see.

Since every edge lags by about the same amount, what matters for the decoder is the spacing of the edges. ``tests/test_edges_bench.py`` checks the smallest spacing at tt on the schematic against a hand figure built from the comparator's delays at the two taps' slopes and their hysteresis lags. The edge phase errors above are the datasheet's figures for the edges at 300 kHz, beside the tap phase error of row tap_phase.
