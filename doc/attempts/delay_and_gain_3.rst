Delay flatness, delay range and gain floor, attempt 3
=====================================================

The third attempt runs the whole chain on the drawn all-pass core. The extracted core
(sibtau_apcore, capacitance only) replaces the first-cut core, and the bias block regulates gm on
replica slices of M1 against an rppd step of R1's length. The servo sets Mi's gate bias vbi, and the
bank drivers join the fixed branch with bias_en. The bias ratios were retuned to the drawn sizes (M1
16 fingers of 2.5/0.13 um, load 24 fingers, Ms 80 fingers, R1 rppd 4/1.6 um), with gm1*R1 set to
2.26, the value of the core bench at its 3 mA load. The drawn core's netlist, layout script and
bench are in the project's history at commit c802208. The retuned blocks of this chain were not
kept, and they are not part of the cell.

Results
-------

Every figure below is from the ac, codes and tran benches of the whole chain, with the extracted core
and the other blocks as schematics, run with ``signoff sim`` at each corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
   * - Delay at 1 GHz, code 4 (ps)
     - 41.5
     - 39.0
     - 39.2
     - 32.9
   * - Delay deviation, 0.5 to 4 GHz (%)
     - 88.8
     - 92.8
     - 73.9
     - 69.4
   * - Code 0 and code 7 delay (ps)
     - 39.7, 41.6
     - 39.5, 36.2
     - 36.6, 40.6
     - 35.9, 28.3
   * - Delay ratio over the codes
     - 1.05
     - 1.09
     - 1.11
     - 1.27
   * - Smallest step between codes (ps)
     - -0.18
     - -1.26
     - 0.38
     - -1.82
   * - Pin-to-pin gain, lowest in band (dB)
     - -16.9
     - -17.6
     - -16.7
     - -20.0
   * - Gain ripple (dB)
     - 4.2
     - 4.2
     - 3.5
     - 3.2
   * - gm1*R1 (bias bench)
     - 2.23
     - 2.24
     - 2.12
     - 2.00

At tt the 1 GHz tone's delay read 51.4 ps at 17.4 mW (tran bench). With mismatch the delay at code 0
spread from 15 to 169 ps over the codes bench's samples at tt.

The core bench on the extracted core alone, with a fixed 3 mA load and 11 mA sink, read 37.7 ps at
tt, 21.2 ps at slow_cold, 55.7 ps at fast_hot and 27.1 ps at slow_hot, with 97% deviation at tt. At
that point gm1 is 18.8 mS and gm_i 46.9 mS (gm_i/gm1 = 2.5). The core's lowest in-band gain of
-12.2 dB gives a = 0.25 and a tank loss G of about 29 mS from a = gm1/(gm1 + 2G). A sweep at tt
over loads of 2.6 to 3.4 mA and sinks of 9 to 12 mA gave 30.5 to 51.8 ps with 87 to 123%
deviation, so no bias point of this core is flat. The follower was not measured on its own in this
chain, and the inductor bench was not run on this core.

Compared with the first-cut chain (ac bench, 31 to 51% deviation, 1.20 to 1.24 over the codes, -12.8
to -17.4 dB), the all-pass chain is worse on every delay and gain row. It also misses function_tt and
delay_monotonic, which the first-cut chain meets. The first-cut core therefore stays in the cell.

Why the rows are out of reach
-----------------------------

The all-pass delay needs a tank inductor L = tau/(2*g1), but the gate-resistor inductor carries a
series resistance Rs = 1/gm_i. At the band's lower edge f, the inductor's reactance over that
resistance is

   omega*L/Rs = pi * f * tau * gm_i/g1

which is 0.11*gm_i/g1 at 0.5 GHz and 70 ps. Even for omega*L = Rs (a 45 degree inductor) gm_i must
be 9 times g1. Q = 1/sqrt(3) fixes the tank capacitance at Cp = tau*g1/6, or 11.7 fF per mS of g1.
At 0.148 mA per mS (Vgs 0.8 V, the plan's table) Mi then draws 1.35 mA per mS of g1, and the sink Ms
whose drain is on the tank node adds 17.8 fF of drain capacitance per mA. That figure is from an AC
run of one 2.5/0.13 um finger at 131 uA, Vds 0.2 V, tt. Ms alone thus puts 24 fF per mS of g1 on the
tank, twice what the Q condition allows, at any g1. A cascode on the sink would hide that capacitance
but has no headroom, since the tank node sits near 0.2 V at slow_cold. Below gm_i = 9*g1 the
tank is resistive over the lower half of the band, and the delay droops like a low-pass (first cut)
or sits on a near-cancellation that moves by a factor of two over the corners (attempt 2). The all-pass
paper's own active-inductor cell reached 23.4 ps at 33.3 mW after layout (Section 4, Table 2), a
third of this cell's delay at more than this cell's whole power limit.

The gain floor is bounded by the tank's parallel loss. Mi's gate capacitance to its drain and bulk
(0.48 fF/um in this kit) gives a loss of gm_i*Cbad/Cg across the tank. Attempt 2 found about -15 dB
of core gain at the best flat point by that model, and -9 dB only with Cbad cut to 0.3 of its value.

Rows that stay open
-------------------

delay_flatness, delay_range and gain_floor each have three recorded attempts: the first cut
(doc/failures.rst and gain_floor_1.rst), the all-pass core alone (delay_and_gain_2.rst) and this
one. They stay in signoff/pending with the first-cut chain's figures.
