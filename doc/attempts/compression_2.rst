Input compression, attempt 2: tank current
===========================================

The specification asks for an input 1 dB compression point of at least -8 dBm at 2 GHz, in
available power from 50 ohm, at every corner. Before the core was drawn the cell read -7.3 dBm at
tt, -10.1 dBm at slow_cold, -4.5 dBm at fast_hot and -8.0 dBm at slow_hot (p1db bench, schematic).

The compression is in the core. M1 and Mi share the tank node t and the sink Ms, so they act as a
source-coupled pair, which loses 0.35 dB at slow_cold with 44 mV across M1's gate and source. The
drain node d carries the difference of R1's current and M1's current, so that loss reaches d
multiplied by 3.2 and the core's gain from in to d falls by 1.0 dB, while the follower holds its
gain within 0.03 dB (Input compression, attempt 1: bias levels, section "Where the gain falls").

This attempt raises the tank current, which raises M1's overdrive. It is not in the cell.

The tank current
----------------

These runs used ``signoff sim`` on a scratch copy of the cell, on the schematic.

.. list-table::
   :header-rows: 1

   * - Change
     - P1dB (dBm)
     - Other rows
     - Result
   * - Tank current 1.2 times (Is mirror output 12 um)
     - -9.19 at slow_cold, -6.99 at slow_hot, -3.70 at fast_hot
     - fast_hot tone delay 48.5 ps and gain ripple 1.52 dB, both missed
     - Breaks the fast_hot rows before slow_cold is met.
   * - Tank current 1.4 times (14 um)
     - -8.41 at slow_cold
     - gain ripple 1.90 dB at slow_cold and 1.59 dB at fast_hot, fast_hot tone delay 44.5 ps
     - Misses P1dB and three other rows.
   * - Tank current 1.6 times, slow_cold only (16 um)
     - -7.81 at slow_cold
     - gain ripple 2.07 dB, tone delay 56.9 ps at slow_cold
     - Meets P1dB only with a ripple that misses its row, even if the current rose at slow_cold alone.
   * - Tank current 1.4 times with vbi 30 mV below vb
     - -7.97 at slow_cold (-7.74 with 50 mV)
     - gain ripple 2.05 dB at slow_cold and 1.64 dB at fast_hot, fast_hot tone delay 43.4 ps
     - Misses ripple and delay.

The follower was left unchanged, because it stays linear at the compression level (its gain holds
to 0.01 dB and its current swings 5%). Its gain from d to out is also flat within 0.08 dB from 0.56
to 3.2 GHz at slow_cold and fast_hot, so the in-band droop that sets the gain ripple comes from the
core and cannot be taken back at the follower. An attenuator in the input block would trade gain
for P1dB one for one against a gain floor that is already missed, so it was not tried.

Result
------

More tank current moves P1dB towards the limit, but the gain ripple and the fast_hot tone delay
are missed before -8 dBm is reached at slow_cold. Only 1.6 times the current at slow_cold alone met
the row, with 2.07 dB of ripple there.
