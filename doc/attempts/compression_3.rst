Input compression, attempt 3: core sizes
=========================================

The specification asks for an input 1 dB compression point of at least -8 dBm at 2 GHz, in
available power from 50 ohm, at every corner. Before the core was drawn the cell read -7.3 dBm at
tt, -10.1 dBm at slow_cold, -4.5 dBm at fast_hot and -8.0 dBm at slow_hot (p1db bench, schematic).

The compression is in the core. M1 and Mi share the tank node t and the sink Ms, so they act as a
source-coupled pair, which loses 0.35 dB at slow_cold with 44 mV across M1's gate and source. The
drain node d carries the difference of R1's current and M1's current, so that loss reaches d
multiplied by 3.2 and the core's gain from in to d falls by 1.0 dB, while the follower holds its
gain within 0.03 dB (Input compression, attempt 1: bias levels, section "Where the gain falls").

This attempt changes the core's own sizes. It is not in the cell.

The core's sizes
----------------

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
The cell was left unchanged, with -7.27 dBm at tt, -10.06 dBm at slow_cold, -4.49 dBm at fast_hot
and -7.96 dBm at slow_hot on the schematic core. With the core drawn and extracted it reads -7.4 dBm
at tt and -10.4 dBm at slow_cold (signoff run of the cell).
