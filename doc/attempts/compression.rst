Input compression, attempts 1 to 3
==================================

The specification asks for an input 1 dB compression point of at least -8 dBm at 2 GHz, in
available power from 50 ohm, at every corner. The cell reads -7.3 dBm at tt, -10.1 dBm at
slow_cold, -4.5 dBm at fast_hot and -8.0 dBm at slow_hot (p1db bench, schematic). These attempts
find the stage that compresses first and measure three sets of levers: the bias levels, the tank
current, and the core's own sizes. None of them is in the cell.

Where the gain falls
--------------------

A copy of the p1db deck saved the internal nodes and the currents of M1, R1, Mi, Ms, the follower
and its sink, and was run in ngspice with the kit's OSDI models at every corner. It reproduces the
bench's figure within 0.03 dB. At slow_cold the gain from the source to the pin, and from d to out,
holds within 0.03 dB up to -10 dBm, while the core's gain from in to d falls by 1.0 dB. The
follower is therefore not the first stage to compress.

.. list-table:: slow_cold, at the first level and at -10 dBm
   :header-rows: 1

   * - Quantity
     - -24 dBm
     - -10 dBm
   * - Tone at in (mV)
     - 18.2
     - 91.7
   * - in over the source (dB)
     - -6.76
     - -6.73
   * - d over in (dB)
     - -11.66
     - -12.69
   * - out over d (dB)
     - -3.72
     - -3.71
   * - t over in
     - 0.526
     - 0.521
   * - M1 gate-source tone (mV)
     - 8.7
     - 44.1
   * - M1 current, mean (mA)
     - 0.88
     - 0.87, swinging 0.39 to 1.34
   * - gm1 against its own gate-source tone (mS)
     - 11.3
     - 10.7
   * - M1 current over the tone at in (mS)
     - 5.36 at -13.8 deg
     - 5.15 at -13.4 deg
   * - Follower drain current (mA)
     - 2.47, swinging 2.44 to 2.49
     - 2.47, swinging 2.36 to 2.60

M1 and Mi share the source node t and the sink Ms, so they act as a source-coupled pair. At
slow_cold M1 runs at 6.5 uA/um with gm1/I1 near 12.8 /V, and its current falls 0.35 dB short of
linear with 44 mV across its gate and source. The drain node d carries the difference of R1's
current and M1's current. With R1 at 244 ohm (4.1 mS) against 5.36 mS from M1, the difference is
1.69 mS, so a change in M1's current reaches d multiplied by 3.2. The 0.35 dB loss in M1 becomes
1.0 dB at d.

.. list-table:: The same terms at every corner, -10 dBm
   :header-rows: 1

   * - Corner
     - M1 current over in, small (mS)
     - Multiplication at d
     - M1 loss (dB)
     - Loss at d (dB)
   * - tt
     - 6.52
     - 2.72
     - 0.19
     - 0.53
   * - slow_cold
     - 5.36
     - 3.17
     - 0.35
     - 1.03
   * - fast_hot
     - 8.04
     - 2.34
     - 0.12
     - 0.28
   * - slow_hot
     - 5.34
     - 3.29
     - 0.20
     - 0.61

The corner order follows M1's current (0.88 mA at slow_cold, 1.07 mA at slow_hot, 1.31 mA at tt,
1.97 mA at fast_hot), which sets both its overdrive and how closely R1 and M1 cancel. The small
d-to-in gain and the group delay come from the same near-cancellation, so in this core the delay,
the gain floor and the compression point move together.

Attempts 1 and 2: bias levels and tank current
----------------------------------------------

Every figure is from the p1db, ac and tran benches at the named corner, on the schematic. The first
runs (attempt 1, the vb and vbi rows) were made on a scratch copy of the deck with ideal sources,
and the rest (attempt 2, the tank current rows) with ``signoff sim`` on a scratch copy of the cell.

.. list-table::
   :header-rows: 1

   * - Change
     - P1dB (dBm)
     - Other rows
     - Result
   * - vb and vbr raised and lowered by 50 mV (ideal source at the followers' reference input)
     - -10.03 and -10.11 at slow_cold
     - not run
     - No effect, because t follows vb and M1's current and share do not depend on it.
   * - vbi 30 and 60 mV below vb (ideal source), more current into M1
     - -9.73 and -9.68 at slow_cold
     - small-signal gain -24.3 and -27.9 dB against -22.1 dB
     - Gain lost with Mi's current, little P1dB gained.
   * - vbi 30 and 60 mV above vb
     - -10.46 and -10.92 at slow_cold
     - not run
     - Worse, with less current in M1.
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

Attempt 3: the core's sizes
---------------------------

These were run on a scratch copy of the core, outside the cell, with ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Core change
     - P1dB (dBm)
     - Other rows
   * - M1 36 fingers (90 um) and Mi 21 fingers (52.5 um), same sink
     - -11.10 at slow_cold, -4.84 at fast_hot
     - gain -19.3 dB at slow_cold, fast_hot tone delay 45.7 ps
   * - R1 length 1.47 to 1.9 um
     - -9.16 at slow_cold, -3.81 at fast_hot
     - gain -12.6 and -10.0 dB, gain ripple 1.89 and 1.75 dB, tone delay 70.8 and 50.8 ps
   * - M1 32 fingers, Mi 19 fingers, Ms 59 fingers (1.4 times the current at 2.4 times the density)
     - -8.59 at slow_cold, -2.79 at fast_hot
     - gain ripple 2.08 dB at slow_cold, tone delay 47.3 and 33.0 ps
   * - The previous change with every Rp unit 1.5 times as long
     - -8.39 at slow_cold, -2.66 at fast_hot
     - gain ripple 2.90 and 1.82 dB, tone delay 55.1 and 37.1 ps

A narrower pair at the same current raises its overdrive but lowers gm1*R1, which raises the
multiplication at d and loses more than it gains. A longer R1 lowers the multiplication, and a
denser pair raises the overdrive, but each also moves the zero of the near-cancellation away, which
shortens the delay and lets the high-frequency droop through as ripple.

Result
------

The compression is in the core. The M1 and Mi pair loses 0.35 dB at slow_cold, and the
cancellation of M1 against R1 at d multiplies the loss by 3.2. No change to the input, bias or
follower blocks met -8 dBm at slow_cold without missing the gain ripple or the fast_hot tone delay.
A fix must raise the pair's overdrive at slow_cold, or reduce the multiplication with a core whose
delay does not rely on that cancellation, and retune the tank for the delay and ripple rows with it.
The cell is unchanged, with -7.27 dBm at tt, -10.06 dBm at slow_cold, -4.49 dBm at fast_hot and
-7.96 dBm at slow_hot.
