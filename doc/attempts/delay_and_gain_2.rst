Delay flatness, delay range and gain floor, attempt 2
=====================================================

The second attempt moves the core onto the all-pass operating point. Every figure is from the core
block bench (schematic, v(d)/v(in), ideal sources for the load and sink currents and for vbi behind
20 pF, 50 fF for the follower on d) unless the row says otherwise.

What was changed. M1 and Mi share an isolated p-well tied to t, Mi runs at M1's current density so
that gm_i/gm1 follows the geometry, the load and the sink are preset from the bias, and gm1*R1 is
regulated. Sizes were searched at tt and then checked at every corner with gm1*R1 held at its tt
value. The best point has M1 51.5 um at 1.8 mA, Mi 115 um, R1 104 ohm, Rp 110 ohm fixed with seven
458 ohm units, Cx 95 fF and a 100 um fixed-branch switch.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
   * - Delay at 1 GHz, code 4 (ps)
     - 57.7
     - 79.2
     - 39.4
     - 46.0
   * - Delay deviation, 0.5 to 4 GHz (%)
     - 16.4
     - 28.3
     - 13.6
     - 29.5
   * - Code 7 over code 0
     - 1.36
     - 1.36
     - 1.33
     - 1.36
   * - Core gain, lowest in band (dB)
     - -20.4
     - -22.5
     - -17.9
     - -22.9
   * - Core gain ripple (dB)
     - 0.9
     - 0.6
     - 1.4
     - 2.8

At tt gm1 is 15.6 mS and gm_i 34.5 mS (gm_i/gm1 = 2.2), and gm1*R1 = 1.63. The inductor bench on
the point found by the first search (gm1 16.0 mS, gm_i 49 mS) read L = 0.84 nH, a series resistance
of 17.5 ohm and a parallel loss G of 43.8 mS, so a = gm1/(gm1 + 2G) = 0.15 and 2*g1*L = 122 ps
against 59.8 ps of delay. The follower was not rerun on this core and no pin-to-pin figure exists
for it, because the chain with the reworked bias did not run correctly.

Why it falls short. The inductor's series resistance 1/gm_i makes an exact second-order all-pass
impossible: the numerator's DC term is gm1*R1 - 1 - gm1/gm_i, and the flat points of every search
sit where it nearly cancels. There the delay is large and flat at one corner but moves with
gm1*R1 and gm1/gm_i to a fraction of a percent, by a factor of two over the corners. The gain is
set by the parallel loss, which Cbad of this kit keeps near 0.5 fF per um of Mi (an AC run of
sg13_lv_nmos at L = 0.13 um, drain 1.2 V, source 0.3 V, gave 0.48 fF/um at Vgs 0.7 to 0.9 V). A
model of the tank with that Cbad gave about -15 dB of core gain at its best flat point, and -9 dB
with Cbad cut to 0.3 of its value, so the gain floor stays out of reach on this architecture.
