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
runs with the core, tt). The wake bench still met 200 ns at tt with 4 ns to spare. The load preset
from the sink's mirror that now leaves the servo only a trim is described under the wake-up after
the load preset below.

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
and a follower pair of 2 um length made the tone settle after 600 ns at tt and was not kept. The
third cause is removed by the load preset below.

Wake-up after the load preset
-----------------------------

A run that saved the bias nodes showed that at slow_cold the constant-gm loop came up only 75 ns
after bias_en, because the start-up kick (2 um at 0.13 um) sat below its threshold with ir near
0.46 V and pulled vp down with a few uA. Until then the core's RL fed vb through R1 with M1 off,
and vb rose by 13 mV. Once the loop was up, M1 carried the whole sink current until bank_en,
since Mi's gate is held low until the bank is enabled. Three changes were made:

* The kick and run devices are 16 um wide on a 20 uA tail, and the loop is up about 40 ns after
  bias_en at slow_cold, 40 ns before bank_en.
* The core's bias_en pin is wired to bank_en, so the sink, RL and Mi start together.
* A load preset (``sibtau_preset``) diode-connects eight of XMP's fingers on vpg, carrying four
  times XMR's current, until out_en rises. The load carries 0.41 to 0.42 of the sink's current
  at every corner, so the replica follows the sink's mirror as it charges and sets vpg within about
  25 mV of its servoed level.

With the preset the pin's largest dip fell from 38 to 15 mV (wake bench, slow_cold), and d came
within 10 mV of its settled level at out_en. The wake-up figures are in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - With the preset
   * - tt
     - 172 ns
     - 163 ns
   * - slow_cold
     - 316 ns
     - 273 ns
   * - fast_hot
     - 148 ns
     - 145 ns
   * - slow_hot
     - 163 ns
     - 161 ns

The first preset was a two-finger replica on one XMR copy, joined to vpg through a transmission gate
of 4 um devices. Its 50 uA could not slew the servo's 2 pF in the 20 ns between bank_en and out_en,
and the gate's devices were barely on at vpg's level at 1.14 V and -40 C, so vpg was still 340 mV
above its level when out_en rose (wake-up of the cell from fixed enable edges, slow_cold). Eight
fingers behind the same gate left 150 mV. Putting the diode on vpg itself, with its switches at the
supply and ground ends, brought this to 22 mV.

Follower sink gate slow at the cold corner
------------------------------------------

With the load preset, the tone at slow_cold still came within 0.5 dB only after 273 ns (wake
bench), while d and vpg were within a few mV of their levels from 160 ns on. The remaining cause is
the follower's sink. Its gate and 3 pF decoupling are charged from if_ref through XMPASS, a 1 um
NMOS whose gate sits at vdd. Near the sink gate's level of 0.58 V that device is in weak inversion
at -40 C and passes under 4 uA once the sink gate is above 0.5 V, so the sink gate was still 64 mV
low 150 ns after out_en. A 10 um XMPASS brought the wake bench to 172 ns at slow_cold with the load
preset, and to 245 ns without it, so both changes are needed. Driving if_ref harder helps little, because once if_ref is 0.1 V above the sink gate,
XMPASS's current is set by the sink gate's own voltage. Enabling the follower with bias_en instead
of out_en read about 214 ns (wake-up of the cell from fixed enable edges, slow_cold) and would take
away the sequencer's output step, so it was not kept.

A wide XMPASS exposed a second problem in the start-up bench. After the supply ramp at slow_cold,
vb is still rising at about 50 mV/us at 1 us (0.83 V at 400 ns, 0.90 V at 1.1 us), because the
0.25 uA divider recharges its 2 pF hold after the follower has woken. With a slow sink gate, the
gate's own rise held out steady against that drift. With a fast one, out follows d upward by about
24 mV/us, and the start-up measure, which times crossings of the window's mean, reads the drift as
delay. A fit of both tones with their drift removed gives about 90 ps at every width. The table
gives both rows at slow_cold against the width of XMPASS (wake and start-up benches, extracted
core; the 1 um wake-up figure is from the schematic core).

.. list-table::
   :header-rows: 1

   * - XMPASS
     - wake.settle_ns
     - startup.delay_ps
   * - 1 um
     - 273
     - 80.8
   * - 3 um
     - 198
     - 90.5
   * - 5 um
     - 185
     - 160.5
   * - 10 um
     - 173
     - 170.5

The follower uses 3 um, where both rows are met at slow_cold with little margin. The drift of vb
after a supply ramp is not mended and is listed in ``signoff/pending``.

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

Drawn core: strap bands 0.22 um apart
-------------------------------------

Each multi-finger device's drain and source bands on metal3 stood 0.22 um apart along the device's
centre line. The bands are wider than 0.39 um and run side by side for the whole device, where the
kit's rule M3.e asks for 0.24 um, and the 14 devices so strapped broke it. The sign-off's DRC did
not report it, because the kit deck's M3.e check does not flag two lines that are both wider than
0.39 um (a separation check of two such boxes gave no marker, run by hand in KLayout); a space check
on the merged metal3 found all 14. The bands now stand 0.24 um apart, and each row of cuts keeps its
place on the fingers' metal2, since a row centred in the narrower band moved 5 nm outwards and
broke the metal2 endcap enclosure of Via2 (V2.c1) at four cuts.

Drawn first-cut core: bank past the delay peak
----------------------------------------------

With the first-cut core drawn and extracted, the chain's delay fell from code 5 to code 7 by up to
2.4 ps at tt and 1.7 ps at fast_hot, and the code ratio dropped from about 1.2 to 1.06 (codes bench,
extracted core with the other blocks as schematics). The drawing adds about 27 fF between d and t
across M1's fingers, 36 fF from t to the rails and 16 fF on Mi's gate, against the 17 fF of wiring
that the schematic had estimated. The larger tank capacitance moves the peak of the delay over Rp
from near 700 ohm down to about 430 ohm, below code 7's 600 ohm. The bank's resistors were halved
in length, which puts code 7 at about 390 ohm and code 0 at about 150 ohm. Every step is positive
again (0.68 ps at fast_hot), the ratio is 1.13 to 1.15, and the gain ripple at fast_hot fell from
1.78 to 1.25 dB. A sweep of the units at 80%, 65%, 50% and 40% of their length at tt chose 50%,
where the 1 GHz tone delay at fast_hot keeps 4 ps above its row.

Model: the tank as one branch does not fit
------------------------------------------

The first model took the tank's admittance at t as G + sCp + 1/(Rs + sL), from its values at 1 and
4 GHz. That gave physical values at codes 4 and 7, but at code 0 it gave G = -446 mS, Rs = 2.2 ohm
and L = 4 pH, and fits from 1 to 1.5 or 2 GHz gave a negative L (model bench data at tt, extracted
core). The admittance at t also holds Ms's Miller path: Ms's Cgd couples t to its mirror gate, which
sits on the mirror diode (0.95 mS) and XCG (1.19 pF), and Ms's 20.9 mS acts on that node. This adds a
series RC branch whose capacitance falls from 624 fF at 0.2 GHz to 343 fF at 1 GHz. Lumping t at 1 GHz
without that node cost 5% of the core's delay. Mi's gate and Ms's gate are now nodes of the model,
each measured at 1 GHz, and the core agrees within 0.5%.

Model: M1's transconductance alone is 27% short
-----------------------------------------------

The plain form vd/vin = (Y1 - gm1*Y/(gm1 + Y))/(Y1 + Yd), with only M1's gm acting between in and t,
gave the delay 27.9%, 27.1% and 26.6% short at codes 0, 4 and 7 (model bench data at tt, extracted
core). With M1's Cgs, its body transconductance and the capacitance between d and t added, the error
fell to -3.0%, -2.3% and -0.3%. Without Cgs alone it was -16%, and without the body transconductance
alone -8.6%, so both are in the model.

ready before the tone at the cold corner
----------------------------------------

With 4 cycles between out_en and ready, ready rose 161 ns after pd's fall in the wake bench at
every corner, while the tone came within 0.5 dB only after 198 ns at slow_cold, so ready was
36.7 ns early there (wake.ready_margin_ns, extracted core with the other blocks as schematics). The
sequencer bench saw the same fault with the model at slow_cold's settling time, 0.92 dB off the
settled amplitude after ready. OUT_CYCLES was raised to 10, which leaves the analog wake-up
untouched and puts ready 200 ns after bias_en, later than any tone that meets the 200 ns wake-up
row. The margin is now 23.3 ns at slow_cold and 66.2 ns at tt.

Gain ripple spreads with the bias current
-----------------------------------------

The 1 GHz delay has a sigma of 7.1 ps over 29 of the 30 mismatch samples, and sample 4 reads
116.5 ps with 4.79 dB of ripple (ac bench, tt, extracted core, 1 nF coupling). Single one-sigma
threshold shifts show that the constant-gm loop's 1 um by 0.13 um device (10.8 mV of sigma), the
3 um mirror diode XMR (6.2 mV) and the loop's second device give 89% of the variance, and all of
them set the sink current Is. A low Is drives the cell toward peaking, where the loop device at
-3 sigma alone reads 97.8 ps and 2.12 dB. A loop of four times the area, run on a copy of the bias
block, halves the loop's share with no change in the ac figures at tt and slow_cold. It is not in
the cell, and XMR is left for the next core attempt (gain ripple with mismatch, attempt 1).

Gain ripple at the fast-device, slow-passive crossing
-----------------------------------------------------

With ff devices, wcs passives, 1.26 V and 105 C, the drawn core reads 1.56 dB of ripple against
1.5 dB (ac bench, extracted core). The schematic core read 1.84 dB there. The cause was not
analysed and the case is not mended.

Model: the follower's single pole after the on-chip coupling
------------------------------------------------------------

With 1 nF between the cells the model agreed with the cell within 0.81% at every corner, with the
follower written as one pole taken from the phase of out over d at 1 GHz. With the 14.7 pF of MIM
that now joins the cells, the follower's response carries the phase lead of the coupling capacitor
into the next cell's input besides its own pole. Its group delay at 1 GHz is 2.9 ps, while the
single pole gave 6.4 ps, so the model read 5.3% long at tt and 8.8% at fast_hot (model bench,
extracted core). The model now carries out and the next cell's input as nodes of its network, with
the follower's transconductance, the coupling capacitor and the next cell's input admittance each
measured by current injected at those nodes, and it agrees within 0.88% at every corner.

Clock stop at the pin: an AND gate adds an edge
-----------------------------------------------

The first clock stop was the kit's AND gate, with pd holding it closed. When pd fell while the
clock was high, the gate's output rose at once, and the wake synchroniser took that edge as its
first. bias_en and every later step came one cycle early in 28 checks of the logic bench. The stop
is now the kit's OR gate, which holds the clock high in sleep, so pd's fall can only lower it. pd's
rise can add an edge, while clear_n already holds every register cleared.

Sequencer netlist over the sleep current
----------------------------------------

With the routed sequencer on the measured supply, the pd bench read 6.29 uA at fast_hot against the
5 uA row (4.93 uA settled). Run on its own supply, the sequencer's 158 cells leaked 2.19 uA there.
The flow had buffered every port, built the clock tree from sg13g2_buf_4 and kept an 8-bit counter
and four output registers beside a 3-bit state. The ports are now left unbuffered, the tree uses
sg13g2_buf_2 in place of sg13g2_buf_4, the counter has 4 bits, and the state is a thermometer whose
bits are the enables, which leaves 108 cells with 15 registers and 1.32 uA. The entry figure also
held 1.4 uA above the settled one 300 to 400 ns after entry, mostly the keeper on out recharging the
14.7 pF to the next cell with its whole drive (1.46 uA in the keeper against 0.59 uA settled, with
its pull-up 0.52 um long). Its pull-up device is now 4 um long, and the pd bench reads 4.52 uA at
fast_hot (pd bench, extracted core, sequencer netlist at transistor level).

Power-up asleep: the input stays discharged
-------------------------------------------

After a supply ramp with pd high, ``in`` was at 18 mV after 10 us at fast_hot and 3 mV at
slow_hot (the pd bench's deck at 105 C with the supply ramped, by hand), because the sleeping reference
charges the 1 nF input capacitor with about 0.7 uA. ready, a plain count, would rise about 221 ns
after pd's fall while the pin was still far below vb. The bias block now gives vb_ok, read from one
finger of vb's pull-up against a 2.5 uA sink, and ready waits for it through a two-flop
synchroniser. At wake-up the pull-up charges the pin in a few hundred ns.

Flow: the last step never ended
-------------------------------

The first flow run hung for about 11 minutes in its final step while it saved the layout pictures,
on a dummy load cell that the clock tree builder had added with its output open. The tree is now
built without dummy loads. Neither of the flow's front ends took ``if (!clear_n || !wake)`` inside
a register block with an asynchronous clear, so the synchronous clear is now its own branch.

Gain stage after the follower: the follower drives a gate
---------------------------------------------------------

A common-source stage after the follower, AC-coupled from the follower's output, lifted the cell
to -5.4 dB at tt and -9.7 dB at slow_hot, but added 14.5 ps at 1 GHz at slow_hot, which took the
code-4 tone past 95 ps (ac bench, version 2 of the stage). The follower's output resistance of 30
to 40 ohm, which had driven the next cell's resistive input, now drove the stage's gate of 0.2 to
0.35 pF, and the follower alone took 15 to 20 ps. Even a stage that gained nothing added 11 ps. The
follower was removed, and the stage's gate is now coupled from d itself. The records are in
``doc/attempts/gain_stage_1.rst``.

Gain stage: the cell no longer inverts
--------------------------------------

With the stage in place of the follower, the 1 GHz tone read 596 ps at slow_hot (tran bench),
because the tone measurement paired each rising input with the next falling output, as the cell
with a follower inverted. The tone benches now pair rising edges, and the cell reads 90.9 ps there.

Bias resize: the cold operating point
-------------------------------------

With the constant-gm loop as 18 single-finger slices, ngspice's gmin and source stepping failed at
slow_cold, in the core's configuration too, and its transient fallback gave an operating point.
In the core's configuration, which lacked the cell's solver settings, one run ended with no value.
In the wake bench the fallback left the sleeping cell with vb near 0 V, so the bias loop, vb and the
output settled for 326 ns, with ready at 541 ns (wake bench, slow_cold). The core's configuration
now takes the cell's solver settings, and the loop is six slices of three fingers, which average
the threshold draws as well and converge directly.

Bias resize: the loop starts late
---------------------------------

The loop's PMOS gates on vp grew to about 1 pF, and the 20 uA start-up tail took 115 ns after
bias_en to start the loop at slow_cold (bias block with an enable step). The tail is now four
copies of ir, which start it after about 50 ns, and its 80 uA flows to vdd once the loop runs.

Gain stage: sleep entry
-----------------------

After entry the stage's gate hung near threshold on its replica for microseconds, and the stage
pulled out down while RD's switch was open. The keeper then recharged the 14.7 pF to the next cell
from vdd, and the pd bench read 10.1 uA 300 to 400 ns after entry at fast_hot. Discharging the gate
instead pulled 2.4 pC through the 3 pF coupling capacitor out of d, which the vb pin's weak sleeping
follower restored from vdd, and the bench read 7.7 uA. The stage now has a footer that opens in
sleep, its gate is held at vbr asleep, within about 0.15 V of its awake bias, and the keeper is
three devices 8 um long. The bench reads 4.91 uA after entry and 4.25 uA settled at fast_hot.

Gain stage: the output moves at out_en
--------------------------------------

Without a footer the stage pulled out to ground during the bias phase, while its gate was preset
and RD's switch was still open. At out_en, out rose by 0.65 V through the 14.7 pF into the next
cell, whose input then recovered through its servo for about 200 ns (wake bench, slow_cold). The
footer keeps the stage off until out_en, and the keeper holds out near 0.6 V, close to its awake
level, except with fast devices at 105 C, where out falls well below it.

First wake-up after a power-up asleep
-------------------------------------

The wake-up row was judged from the sleeping operating point only, where every coupling capacitor
already sits at its level. After a supply ramp with pd high and pd falling 900 ns later, the tone
settled 282 ns after pd's fall at tt and 340 ns at slow_hot (first_wake bench, run by hand), against
the 200 ns that the row allows. The sleeping follower had left ``in`` and the board's 1 nF near
0 V, the keeper had left ``out`` and the 14.7 pF to the next cell near 0 V, and vbr had not risen
either. At wake-up the pull-up charged the 1 nF through the 50 ohm termination and the source, so
``in`` lagged vb by a 100 ns time constant, and vb was still 35 mV short 450 ns after pd's fall,
while ``out`` rose by 0.6 V into the next cell at out_en. ready waited for vb_ok, so it was not
early. A detector in the bias block now sets a prime while vb is far below vref. The prime runs the
bias block without its current outputs, and a follower from vbr charges ``out``, until the pull-up
lets go.

Prime: the sleeping operating point
-----------------------------------

The prime was first a cross-coupled latch set by an inverter on vb and cleared by vb_ok, which reads
high only while the bias block runs. That closed a loop through the whole block, and the sleeping
operating point at fast_hot settled with the latch half set and the block half on, drawing 2.1 mA.
The pd bench's settled figure then read 5.04 uA at fast_hot as the block switched off. Held by the
level detector's sense node instead, which is low whenever the block does not run, the latch had
one operating point, but the solver reached it only through its transient fallback, and in the
sign-off run the pd bench's wake-up at tt never raised ready. The prime is now a node held by a
capacitor, set while vb is low and cleared while it is high and sense is low, and the detector
compares vb with vref through a pull-up 2 um long. With an inverter on vb, or with a 20 um pull-up
that left its output nearly floating, the wake bench's sleeping operating point still needed the
transient fallback at tt and slow_cold. Every bench's operating point at every corner now converges
by gmin stepping (each deck's operating point run by hand).

Out precharge: the follower's channel on out
--------------------------------------------

The first out precharge was a follower from vbr with its switch at the drain. Awake, its channel
joined out to vbr, and the gain ripple at fast_hot rose from 1.12 to 1.31 dB (ac bench, by hand).
A switch between the follower and out passed too little current below about 0.6 V and left out at
0.13 V at slow_cold. The follower's gate is now grounded outside the prime and switched to vbr
during it.
