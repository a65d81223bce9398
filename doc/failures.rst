Design failures
===============

Each failure met while designing the cell is kept here with its cause and fix. Figures are from the
schematic and name the bench and corner that gave them.

Core first cut: delay neither flat nor tunable
----------------------------------------------

The first core took 2.4 mA and gave 67.5 ps at code 4 but 33% of delay deviation over 0.5 to 4 GHz
and -19 dB of gain (core bench, tt). Its inductor bench read L = 5.9 nH with 126 ohm of series
resistance. The cause is the gate-resistor inductor itself: its series resistance is 1/gm_i, and
the inductive corner 1/(Rp*Cg) = 1/(L*gm_i) sits above 1 GHz for any affordable gm_i, so the tank
is mostly resistive in band. Its gm_i*Cgd/Cg divider and body effect add parallel loss on top.
The core was resized by a search over M1, Mi, the gyrator capacitor, R1 and Rp against the whole
chain's ac bench. The search found that the delay deviation could not be brought below about 22%
at 60 ps, and that the flattest points take much of their delay from R1*Cd at the core's output
rather than from the all-pass, which leaves little for the Rp bank to tune. The delay flatness,
gain floor and delay range rows stay open with their figures.

Follower input loads the core's output
---------------------------------------

The first follower, 112 um at 6 mA for -3.7 dB into 120 ohm, put about 90 fF on d (follower bench,
tt). With R1 near 200 ohm that alone is an 18 ps pole, whose delay falls by a third from 1 to
4 GHz. The follower was narrowed with the core search, trading its gain for a smaller pole.

Wake-up waits for the servo
---------------------------

When bias_en rises, M1's sink comes up with the bias currents while the PMOS load waits for the
servo to slew vpg down from vdd. ``in`` dips by about 60 mV and recovers through the 1 nF input
capacitor with a time constant near 175 ns, so the servo's own 80 ns budget is missed (bias block
runs with the core, tt). The wake bench still met 200 ns at tt with 4 ns to spare. The fix, a
load current preset from the same bias as the sink so that the servo only trims, is not built
yet.

Constant-gm loop does not hold gm*R within 2%
---------------------------------------------

The constant-gm loop holds its device's gm times rppd's resistance at 0.75 to 0.85 across the four
corners, against the 2% that the plan asks of gm1*R1 (bias block runs). Changing the loop's ratio
K from 2 to 8 did not mend it, since the short device's gm does not follow the square law that
the loop assumes. The delay rows carry the spread until the loop is reworked.

Wake bench stopped on the supply branch
---------------------------------------

The first wake bench stopped at 126 ns with "timestep too small" on the reference chain's supply,
at the instant when the cell under test turned its follower on (wake bench, tt). A maximum step of
50 ps lets it run, as it did for the sequencer's own co-simulation bench.
