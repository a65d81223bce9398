Gain floor, attempt 1
=====================

The specification asks for at least -6 dB of pin-to-pin gain over 0.5 to 4 GHz at code 4. This
first attempt is the first-cut schematic at the typical corner. Every figure below is from the
schematic, with the bench that made it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - gm1 (M1, 1.3 mA)
     - 16.5 mS
     - operating point of the ac bench
   * - gm_i (Mi, 0.95 mA)
     - 11.0 mS
     - operating point of the ac bench
   * - R1
     - 224 ohm
     - rppd w = 2 um, l = 1.47 um
   * - Tank loss G at 1 GHz
     - 9.6 mS
     - inductor bench
   * - Inductor L and series resistance
     - 9.5 nH and 200 ohm
     - inductor bench
   * - a = gm1/(gm1 + 2G)
     - 0.46 (-6.7 dB)
     - computed from the rows above
   * - Follower into 120 ohm at 1 GHz
     - -4.3 dB
     - follower bench
   * - Pin-to-pin gain, lowest over the band
     - -14.1 dB
     - ac bench
   * - Pin-to-pin gain, lowest over the band, other corners
     - -16.0 dB (slow_cold), -12.7 dB (fast_hot), -17.3 dB (slow_hot)
     - ac bench

What was changed. M1, Mi, the gyrator capacitor, R1, Rp, a resistive share of the load and the
follower's width were searched together against the whole chain's ac bench, with delay, delay
flatness, gain ripple and gain in the cost. The search moved current out of Mi and into M1 and
narrowed the follower to keep its input capacitance off d, so it bought delay flatness with gain.

Why it falls short. The gate-resistor inductor's series resistance, 1/gm_i, is 200 ohm against
60 ohm of reactance at 1 GHz, so the tank is mostly resistive in band and a is set against a loss
that changes with frequency. gm1*R1 - 1 comes to 2.7, far from the lossless all-pass rule, and the
core's own gain (pin-to-pin gain less the follower) is about -10 dB. The follower loses another
4.3 dB into the next cell, whose input is R1 over 1 - H.

Levers left for attempts 2 and 3: Mi at a higher current density with vbi above vb, so that gm_i
rises without more capacitance on the tank (a change of the operating point that needs review), a
follower without body effect, and a smaller Cbad through the switch placement of the Rp bank.
