Crossings of the ranges
=======================

Besides the four sign-off corners, each block's shortest bench was run once at four crossings of
the specification's ranges. The runs used ``signoff sim`` with a configuration that adds these
corners to the cell's own, at code 4. They are not part of CI.

The first set of runs used the schematic core, before the delay core was drawn, its bank shortened
and the load preset added. The two whole-cell ac runs that missed the gain ripple were then
repeated on the drawn core as extracted (capacitance only), with the other blocks as schematics, as
in every sign-off row. The other rows have not been repeated on the drawn core.

.. list-table::
   :header-rows: 1

   * - Case
     - Process
     - Supply
     - Temperature
     - rppd and cap_cmim
   * - slow, cold, high supply
     - ss
     - 1.26 V
     - -40 C
     - wcs
   * - fast, hot, low supply
     - ff
     - 1.14 V
     - 105 C
     - bcs
   * - fast devices, slow passives
     - ff
     - 1.26 V
     - 105 C
     - wcs
   * - slow devices, fast passives
     - ss
     - 1.14 V
     - -40 C
     - bcs

Drawn core, with the gain stage
-------------------------------

Both runs are ``signoff sim`` of the ac bench at one corner, with the drawn core extracted, the
other blocks as schematics and the gain stage in place of the follower.

.. list-table::
   :header-rows: 1

   * - Case
     - Delay at 1 GHz
     - Deviation
     - Gain ripple
     - Gain floor
     - Verdict
   * - slow, cold, high supply
     - 74.9 ps
     - 35.3%
     - 1.20 dB
     - -7.4 dB
     - ripple met
   * - fast devices, slow passives
     - 65.9 ps
     - 26.1%
     - 1.53 dB
     - -6.3 dB
     - gain ripple missed by 0.03 dB, listed in signoff/pending

The gain stage left the ripple where the devices are fast and the passives slow within 0.03 dB of
its earlier miss, 1.53 against 1.56 dB with the follower, while it lifted the floor there from
-11.6 to -6.3 dB. The stage's own gain, from its gate to out, rises by about 0.2 dB from 1 to
4 GHz at fast_hot (ac runs of the sign-off deck probed at the stage's gate, before its footer was
added), so the ripple is still the core's.

Drawn core, with the follower
-----------------------------

These runs were made before the gain stage replaced the follower.

.. list-table::
   :header-rows: 1

   * - Case
     - Delay at 1 GHz
     - Deviation
     - Gain ripple
     - Gain floor
     - Verdict
   * - slow, cold, high supply
     - 71.1 ps
     - 41.3%
     - 1.23 dB
     - -13.1 dB
     - ripple met
   * - fast devices, slow passives
     - 63.0 ps
     - 34.5%
     - 1.56 dB
     - -11.6 dB
     - gain ripple missed by 0.06 dB

Schematic core
--------------

These rows come from the schematic core and the follower that the cell then had, and stand as they
were run. The follower's block bench has gone with the follower.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Case
     - Figure
     - Verdict
   * - bias
     - bias
     - every case
     - vb 0.84 to 1.01 V awake, within 4 mV asleep; 618 to 809 uA awake, 0.9 to 1.2 uA asleep
     - works
   * - core
     - core
     - every case
     - 60.8 to 65.5 ps at 1 GHz, 43 to 46% deviation, -8.1 to -13.3 dB
     - works, with the deviation of the sign-off corners
   * - follower
     - follower
     - every case
     - -4.3 to -4.5 dB, pole at 32 GHz; keeper 55 mV low asleep at 105 C, as at fast_hot
     - works
   * - servo
     - servo
     - every case
     - 80.7 to 85.3 degrees, 7.4 to 8.5 MHz
     - met
   * - whole cell
     - pd
     - every case at 105 C
     - 3.54 uA worst (fast, hot, low supply)
     - met
   * - whole cell
     - ac
     - slow, cold, high supply
     - 73.2 ps, 43.3%, ripple 1.68 dB, floor -13.7 dB
     - gain ripple missed (1.5 dB), met on the drawn core
   * - whole cell
     - ac
     - fast, hot, low supply
     - 61.4 ps, 34.2%, ripple 1.22 dB, floor -14.9 dB
     - ripple met
   * - whole cell
     - ac
     - fast devices, slow passives
     - 62.7 ps, 36.0%, ripple 1.84 dB, floor -12.0 dB
     - gain ripple missed (1.5 dB), still missed on the drawn core
   * - whole cell
     - ac
     - slow devices, fast passives
     - 74.0 ps, 43.2%, ripple 0.66 dB, floor -16.4 dB
     - ripple met

On the schematic core the gain ripple, met at the four sign-off corners (1.48 dB worst), was missed
where the supply is high and the passives are at their worst-case corner. Its cause was not
analysed, and the remaining miss is not mended.
