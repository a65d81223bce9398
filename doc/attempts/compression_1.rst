Input compression, attempt 1: bias levels
==========================================

The specification asks for an input 1 dB compression point of at least -8 dBm at 2 GHz, in
available power from 50 ohm, at every corner. Before the core was drawn the cell read -7.3 dBm at
tt, -10.1 dBm at slow_cold, -4.5 dBm at fast_hot and -8.0 dBm at slow_hot (p1db bench, schematic).
This attempt finds the stage that compresses first and then moves the bias levels of vb and vbi.
It is not in the cell.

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

The bias levels
---------------

These runs were made on a scratch copy of the p1db deck with an ideal source at the named node,
on the schematic.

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

Result
------

The bias levels do not reach the compression. vb moves t with it and leaves M1's current and share
alone, and vbi trades gain for little P1dB. P1dB stayed near -10 dBm at slow_cold in every run.
