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
4 GHz. The follower was narrowed to 64 um at 3.4 mA with the core search, which puts about 53 fF on d
for -4.3 dB into 120 ohm (follower bench, tt).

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

Load resistor fed vb in sleep
-----------------------------

The resistive share of the core's load, RL from vdd to d, kept conducting in sleep. Its current
ran through R1 and the termination into vb, whose generator sank it, and the macro drew 170 to
330 uA asleep at 105 C (pd bench, every corner). A PMOS switch in series with RL at its vdd end,
opened with the bias, brought the figure to 3.1 uA at fast_hot.

Code 7 past the delay peak
--------------------------

With Rp at code 7 near 1 kohm, the delay at code 7 fell 2 to 4 ps below code 6 at every corner
(codes bench), because the delay peaks near 700 ohm of Rp at tt and then falls. The fixed branch
was cut to about 600 ohm and the units raised to about 3 kohm, which keeps every step above 0.9 ps
at every corner at the cost of range.

Tone amplitude leaked the DC level
----------------------------------

The first P1dB figure read gains that alternated by 2 dB from one level to the next (p1db bench,
tt). The correlation that measures a tone's amplitude ran over the samples inside its window,
which missed part of a cycle at each end, so the output's 0.24 V DC level leaked into the result.
The measurement now interpolates the window's ends and takes out its mean first, and a test with a
large DC level and samples off the cycle grid covers it.

Cold corner ran fifty times slower
----------------------------------

At slow_cold the sparse solver spent 52 s of a 73 s run in factoring, against 0.8 s at tt, with
the same number of iterations (start-up bench, 30 ns). A pivot below the default tolerance made it
reorder the matrix at every step. A pivot tolerance of 1e-18 with a relative tolerance of 1e-6
brings the run to 9 s. The KLU solver was tried first and was as fast, but its operating point
failed on a singular matrix at the follower's mirror, and the transient that followed read 275 ps
of delay at slow_cold, so it is not used.

Compression sweep was too slow
------------------------------

The first P1dB bench ran one transient for every input level, each with its own operating point,
which took 2 minutes a level at slow_cold. It now steps the available power by 1 dB every 4 ns in
one transient and measures the last six cycles of each level.

Start-up tone is not clean at 1 us
----------------------------------

At 1.0 to 1.1 us after the supply ramp, out carried a 35 MHz ripple of 15 mV peak to peak and the
tone's delay read 0.8 to 4.9 ns (start-up bench, every corner). The cause was the pulsed vb drive of
the load cell and of the cell under test: from a supply ramp its comparators fired pulses faster
than they could react, and vb swung between 0.58 and 1.16 V (bias block from a ramp, tt). The bias
block now drives vb with a linear five-transistor follower from the always-on divider, with a
quarter-size replica for vbr and a one-sided pull-up that trips 20 mV below vbr. With 80 uA of
follower tail the start-up delay read 64.4 ps at tt but 121.6 ps at slow_hot, where the pin was
still settling at 1 us. With 320 uA of tail, under a second off device for leakage, it reads 52.4
to 91.2 ps over the four corners.

Wake-up at the cold corner
--------------------------

At slow_cold the tone came within 0.5 dB of its settled amplitude only after 453 ns (wake bench),
against 180 ns at tt. A run that saved the bias nodes showed three causes. The pulsed vb drive
recovered the pin slowly, and the linear vb follower brought the figure to 357 ns. When bias_en
rose, the follower's tails pulled its pair's sources down by about 0.25 V, and the gate charge
that this took out of the 1 Mohm divider dipped vref by 100 mV for about 300 ns, so vbr, d and the
pin sagged with it. A 2 pF hold on vref, split between vdd and vss in the divider's ratio so that it
also follows a supply ramp, brought the figure to 316 ns (172 ns at tt) and kept the start-up tone
inside its row. The third cause remains: the servo holds the load's gate at vdd until its own bias
has come up, about 80 ns after bias_en, and then slews it down for another 150 ns, during which d
falls to 0.82 V and the pin to 0.90 V, and the pin's last 20 mV, inside the pull-up's trip point,
recover through the 1 nF source capacitor with a time constant of about 300 ns. Wider loads on the
follower and a resistor in its diode's drain moved vb by about 2 mV without shortening the wake-up,
and a follower pair of 2 um length made the tone settle after 600 ns at tt and was not kept. A load
preset from the bias, so that the servo only trims, is the fix that the all-pass chain carries, and
the first-cut chain does not have it. The row stays open.

All-pass core flat only on a near-cancellation
----------------------------------------------

The core was moved onto the all-pass operating point: M1 and Mi in one isolated p-well tied to t, the
load preset from the bias, the servo on Mi's gate bias, Mi at M1's current density and gm_i about
2.2 to 3 times gm1. Searches over M1, Mi, R1, Rp, Cx, Cp and the load (core bench with ideal bias
sources, about 700 runs at tt, then the best points at every corner with gm1*R1 held at its tt
value) found flat points only where the core's low-frequency numerator nearly cancels. With the
gate-resistor inductor's series resistance Rs = 1/gm_i, the numerator at DC is
gm1*R1 - 1 - gm1/gm_i, and an exact second-order all-pass needs Rs = 0. The best point gave 57.7 ps,
16.4% deviation, 0.9 dB ripple and -20.4 dB of core gain at tt, but 79.2 ps and 28.3% at slow_cold,
39.4 ps at fast_hot and 29.5% with 2.8 dB of ripple at slow_hot. A change of gm1*R1 by 2% moved its
delay at tt from 61 to 99 ps. The inductor bench read L = 0.84 nH, 17.5 ohm in series and 43.8 mS
of loss, so 2*g1*L = 122 ps against 59.8 ps measured, and the core is not on the all-pass by that
test. Points away from the cancellation are robust but give only 32 to 36 ps with 31 to 36% of
deviation. The delay rows stay open with these figures.

All-pass core with the reworked bias broke the chain
----------------------------------------------------

The reworked bias block (gm regulated on replica slices of M1 against an rppd step, sink current a
fixed multiple of the load's, a linear vb follower) held gm1*R1 within 0.8% at slow_cold and fast_hot
but 3.4% low at slow_hot (bias bench). Joined with an all-pass core, the servo on vbi and the
bank drivers, the whole chain at tt read a 1 GHz tone delay of 548 ps with vb 168 mV off its replica
(tran and ac benches). That run was not repeated and its cause was not found. With the bias ratios
retuned to the drawn core, the same blocks ran the chain at every corner with vb within 11 mV of its
replica, and the chain then missed every delay row (doc/attempts/delay_and_gain_3.rst).

Drawn core's delay read at the wrong corner
-------------------------------------------

The drawn core's row was recorded as 55.7 ps at tt, met, with 37.7 ps at slow_hot. Reading the run
log of each corner showed 37.7 ps at tt and 55.7 ps at fast_hot (core bench, extracted), so the
row is met at fast_hot only. The figure had been copied from the sign-off summary, which lists the
values in order and names only the worst corner. Figures are now taken from each corner's log.

vb generator oscillates after a supply ramp
-------------------------------------------

From a supply ramp the comparator-driven pulsed vb drivers lifted the pin's node faster than the
slow comparator could react, and vb swung between 0.58 and 1.16 V (bias block from a ramp, tt). From
a DC start it was quiet, which is why the bias bench never showed it. The linear follower that
replaced it is described under the start-up tone above.

vbr taken from vb through a filter
----------------------------------

Taking vbr from vb through 50 kohm and 2 pF instead of a replica follower removes the followers'
offset from R1 (vb_shift_mv under 0.001 mV at tt), but the gain ripple with mismatch stayed at
2.06 dB, and the start-up delay rose to 178 ps at tt and 340 ps at slow_hot. The servo then holds d
at the pin's own slowly recovering level, so out still drifts by several mV per 100 ns at 1 us.
The replica stays, and the vb-offset item stays open.

Drawn core: generator traps
---------------------------

The first drawn core failed 11 DRC rules. Implant edges at the gate ends (pSD.i and pSD.j) went
away with gate contacts at both ends, and the guard rings are now tied on their sides, because the
bottom substrate ties touched the gate rows. A joined gate is labelled G rather than G0, so the
wiring read a stale position until a missing label stopped the script. A via area whose centre fell
off the 5 nm grid came out 0.195 um wide and Magic wrote no cut for it, which broke LVS, so every
cut is snapped first and the script stops on any problem that Magic reports while writing the GDS.
