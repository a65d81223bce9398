Design review
=============

The plan was reviewed before design by readers who had only the specification and the plan. The
table keeps each fault that they could show, with its failing case, how serious it is, what was
changed and which run covers it now. A second set of cases, also found by reading the plan and the
specification without simulation, follows in the second table. Figures are from the schematic at
the typical corner unless the row says otherwise, and each names its bench.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The core's best gain is a = gm1/(gm1 + 2G), about -6 dB at the inductor's least loss, so
       the pin-to-pin gain lands near -8 to -13 dB against the -6 dB floor.
     - serious
     - Gain is budgeted pin to pin and the floor stays a binding row. Each attempt is recorded
       with the loss G, a, the follower's gain and the pin-to-pin gain. The first attempt is in
       ``doc/attempts/gain_floor_1.rst``.
     - ``ac.gain_min_db``: -14.1 dB at tt, -12.7 to -17.3 dB over the corners, with the follower
       at -4.3 dB into 120 ohm (follower bench). Missed, attempt 1 recorded
   * - 2
     - Rp*Cg = L*gm_i puts the inductor's corner near 1.3 GHz, inside the band, so delay and gain
       ripple grow.
     - serious
     - Rp*Cg = L*gm_i is a design equation. The inductor bench reports L, the series resistance
       and the tank loss. The measured series resistance is far larger than the inductive
       reactance at 1 GHz, which is the main cause of the missed delay flatness (see
       ``doc/failures.rst``).
     - ``inductor`` bench: L = 9.5 nH, 200 ohm in series, 9.6 mS of tank loss at 1 GHz at tt.
       ``ac.delay_dev_pct`` 39% at tt (missed), ``ac.gain_flat_db`` 1.27 dB at tt, at most
       1.47 dB over the corners
   * - 3
     - Code 7 exceeds 95 ps at the slow corners once R1*Cd is counted.
     - serious
     - Every delay is budgeted pin to pin from code 7 at the slow corners.
     - ``codes.delay_max_ps``: 73.3 ps at tt, 92.7 ps at slow_cold, so the slow corners add 26%
       to code 7. ``codes.delay_ratio`` 1.20 to 1.24 (missed)
   * - 4
     - A self-biased gate behind a coupling capacitor drifts in sleep and takes microseconds to
       recover at wake-up.
     - serious
     - ``in`` is held at vb by an always-on reference, asleep and awake. The drain servo keeps R1
       free of DC. ``out`` has a keeper. The wake bench takes its settled amplitude from a second
       chain held awake in the same run.
     - ``servo.phase_margin_deg`` 82.8 to 90.7 degrees. ``wake.settle_ns`` 157 ns at tt and
       200 ns at slow_cold, at the limit. ``startup.delay_ps`` 53.6 to 83.2 ps (met). Figures with
       the 1 nF input capacitor and the 14.7 pF MIM to the next cell
   * - 5
     - Entering sleep with ``out`` clamped turned the follower hard on.
     - serious
     - The follower's sleep switch is in series with its drain and ``out`` is held by a keeper.
       The pd bench enters sleep from an active cell.
     - ``pd.idd_ua`` at 105 C, entering sleep from an active cell and from the settled sleeping
       state: 0.9 to 3.1 uA, at most at fast_hot
   * - 6
     - Shunting iref to vss in sleep keeps 20 uA flowing.
     - serious
     - A series switch at the pin opens iref's path. The bench's iref is a PMOS current source
       on the measured vdd.
     - ``pd.idd_ua`` as above, with iref drawn from a PMOS source on the measured vdd
   * - 7
     - A model with only gm1, G, Cp and L cannot agree with the cell within 10%.
     - serious
     - The model takes every element of the core's network, measured on the whole cell at each
       corner, and the follower's gain and pole (findings 29 to 32).
     - ``model.delay_err_pct``: 0.88% worst, at slow_cold (met)
   * - 8
     - R1 and M1 alone give about 4.8 nV/rtHz against the 4 nV/rtHz stretch row.
     - minor
     - None. The row is a stretch row and is reported.
     - ``noise.vn_in_nv`` at tt and slow_hot
   * - 9
     - P1dB is at risk at slow_cold from the follower's sink headroom.
     - minor
     - The vb window at slow_cold is part of the bias design. Probed at -10 dBm, the follower stays linear to 0.01 dB, and the compression comes from the core instead: M1 and Mi act as a source-coupled pair that loses 0.35 dB at slow_cold, and the cancellation of M1 against R1 at d multiplies it by 3.2 (``doc/attempts/compression_1.rst`` to ``compression_3.rst``, three attempts). Missed at the slow corners and also with typical devices at low supply or at -40 C; out of reach.
     - ``p1db.p1db_dbm`` at every corner
   * - 10
     - The load cell on the measured supply would double the power.
     - minor
     - The load cell has its own supply in every bench.
     - ``tran.power_mw``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A servo that compares d with the vb node drives its offset current through R1 and the
       termination into the microamp reference, so vb drifts out of its window.
     - serious
     - The servo compares d with vbr, an unloaded replica of the reference. vb itself is weak
       near its target (more than 400 kohm within 20 mV), so it follows d and the current
       through R1 stays well under 1 uA. vb then sits off its replica by the servo's input
       offset, which is larger than hoped and is listed in ``signoff/pending``.
     - ``ac`` bench prints vb_shift_mv: -1.2 mV at tt and -5.8 mV at slow_hot, and -11.8 to
       +11.2 mV over 30 mismatch samples at tt
   * - 2
     - The running 100 MHz clock of the sequencer alone exceeds the 5 uA sleep current, and the
       benches co-simulate the logic, which draws no supply current.
     - serious
     - The kit's OR gate at the clk pin, held by pd, stops the clock ahead of every register and of
       the kit's clock-gating cell. The pd bench runs the routed sequencer at transistor level on
       the measured supply, clocked at the pin. Its 108 cells leak 1.32 uA at fast_hot, and the
       keeper on out was weakened to make room (``doc/sleep_budget.rst``).
     - ``pd.idd_ua``: 4.52 uA at fast_hot with the sequencer's netlist (met)
   * - 3
     - A cell powered up asleep cannot pass signal for about 200 us, since the reference charges
       the input capacitor with microamps, yet ready rises.
     - serious
     - At wake-up vb's strong one-sided pull-up charges ``in`` from near 0 V within a few hundred
       ns. ready waits for vb_ok, which one finger of the pull-up against a 2.5 uA sink raises once
       the pull-up has let go, through a two-flop synchroniser. A wake-up after 10 us asleep from a
       supply ramp settles in 220 to 364 ns, and ready follows 157 ns later at the least.
     - ``make powerup``, recorded in ``doc/powerup.rst`` at every corner; ``bias`` bench prints
       vb_ok awake, asleep and with the pin pulled down
   * - 4
     - The wake and pd benches end sleep before the cell reaches its sleeping state.
     - serious
     - The wake bench starts from the operating point with pd high, so every coupling capacitor
       is at its sleeping level. The pd bench measures both the entry from an active cell and
       the settled sleeping state.
     - ``wake.settle_ns``, ``pd.idd_ua``
   * - 5
     - The model knows the inductor at code 4 only, so its delay is wrong at other codes.
     - serious
     - The model bench measures the Rp bank's admittance at every code and compares codes 0, 4
       and 7 with the cell.
     - ``model.delay_err_pct``, worst of codes 0, 4 and 7 (met)
   * - 6
     - Cells cannot be cascaded on chip, since the output sits 0.6 V below the next input and an
       on-chip coupling capacitor of 300 pF is impractical. An ideal 1 nF bench capacitor hides
       this.
     - serious
     - The case assumed too much. The next cell's input is held at its own vb, so the coupling
       capacitor only has to pass the band. The benches join the cells through 14.7 pF of MIM, two
       70 um squares. Against an ideal 1 nF it reads 65.8 ps against 67.5 ps at 1 GHz and -13.6 dB
       against -13.7 dB of lowest gain at tt (ac bench, extracted core), and every row of the ac,
       wake and start-up benches holds at tt and slow_cold, the wake-up at slow_cold at its 200 ns
       limit (198 ns with 1 nF). The interface of a cascaded line stays in ``signoff/pending``
       (``cascade``).
     - ``ac``, ``wake`` and ``startup`` benches with the on-chip coupling

Review of the first schematic and of the revised plan
-----------------------------------------------------

Findings 11 to 24 came from reading the first schematic, rerunning its benches and reviewing the
revised plan. Figures name the bench that gave them. Several fixes were made in reworked blocks
(a gm-regulated bias, a servo on vbi and the all-pass core) that were joined with the drawn all-pass
core for attempt 3 of the delay rows and were not kept, so they are not part of the cell. Where that
matters, the row says whether the fix is in the cell and gives the cell's own figure, and every case
not fixed in the cell is an item of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - The core was not working as an all-pass: gm_i 11.0 mS against gm1 16.5 mS, 2*g1*L over 300 ps against 67.5 ps.
     - serious
     - The all-pass core has M1 and Mi in a p-well tied to t and gm_i at 2.2 to 3 times gm1. Its inductor still reads 2*g1*L = 122 ps against 59.8 ps, because the flat points need a near-cancellation (``doc/failures.rst``). The drawn core in the chain read 69 to 93% of deviation, and an analysis shows that the inductor stays mostly series resistance below 1.5 GHz at any gm_i that the kit and the power row allow (``doc/attempts/delay_and_gain_3.rst``). The chain keeps the first cut, which is drawn with its Rp bank and simulated extracted in every row of the chain.
     - inductor bench against the core bench at tt; ac and codes benches of the drawn all-pass core in the chain (open, three attempts); ``core.delay_1g_ps`` of the drawn first-cut core, 51.9 to 77.2 ps (met, extracted)
   * - 12
     - Cbad of the kit is about 0.47 fF/um, so the core's gain is far below the floor.
     - serious
     - Checked by an AC run (0.48 fF/um at Vgs 0.7 to 0.9 V). Attempt 2 is recorded in ``doc/attempts/delay_and_gain_2.rst``; the p-well tied to t gained 1.2 dB in a core run. Attempt 3, the drawn core in the chain, read -16.7 to -20.0 dB (``doc/attempts/delay_and_gain_3.rst``).
     - ``ac.gain_min_db`` (open, three attempts)
   * - 13
     - vbi was filtered by 2 kohm and 8 pF, so the delay rose to 135 ps at 0.2 GHz.
     - serious
     - Not in the cell. The all-pass core's bench held vbi behind 20 pF, and its delay was flat below the band (no rise at 0.2 GHz in the core study), but that core is not in the cell. The cell's vbi is still vb through 2 kohm and 8 pF, and its delay rises to 421 to 559 ps at 0.1 GHz and 139 to 150 ps at 0.2 GHz over the four corners (ac bench, extracted core, tt 497 and 139 ps). Listed in ``signoff/pending`` as ``vbi-decoupling``.
     - ``ac`` bench below the band (the delay at 0.1 and 0.2 GHz is read from its data, not printed as a figure)
   * - 14, 19, 22
     - Wake-up waited for the servo to slew the load; Mi was off while the sink came up; the servo could not settle on 20 pF.
     - serious
     - In the cell, by other means. The reworked bias and servo (load preset, fixed branch with bias_en, about 0.88 mS on 27 pF) settled in 235 to 390 ns against 80 ns and are not in the cell. The cell's servo drives the PMOS load's gate, not vbi, so the 20 pF of finding 22 is not on its output, and its sink, RL and Mi's fixed branch all start with bank_en, so Mi conducts whenever Ms does. In the cell, a linear vb follower and a hold on its reference brought the wake-up at slow_cold from 453 to 316 ns. A load preset from a copy of the sink's mirror, the core started with the bank and a stronger bias start-up brought it to 273 ns, and a 3 um pass device for the follower's sink gate, in place of 1 um, brought it under the row. A wider device also speeds the wake-up but lets the start-up tone read the drift of vb after a supply ramp (``doc/failures.rst``).
     - servo wake block bench (not in CI); ``wake.settle_ns`` of the chain, 200 ns at slow_cold with the on-chip coupling (met, at the limit)
   * - 15, 20
     - gm1*R1 drifted by 15 to 25% over the corners.
     - serious
     - Not in the cell. The reworked bias regulated gm on replica slices of M1 against an rppd step, within 0.8% at slow_cold and fast_hot and 3.4% low at slow_hot, but it is not in the cell. The cell's constant-gm loop holds gm*R at 0.823 at tt, 0.773 at slow_cold, 0.851 at fast_hot and 0.747 at slow_hot (bias bench, ``loop_gm_r``, schematic). Listed in ``signoff/pending`` as ``gm-regulation``.
     - ``bias`` bench, ``loop_gm_r`` at every corner (a block bench that no row reads); ``ac.gain_flat_db`` (met, 1.25 dB at fast_hot)
   * - 16
     - A 35 MHz ripple on out at start-up.
     - minor
     - Traced to the vb generator, which oscillated after a supply ramp (563 mV peak to peak). The bias block now drives vb with a linear follower and a one-sided pull-up.
     - ``startup.delay_ps``: 53.6 to 83.2 ps over the corners (met)
   * - 17
     - The sequencer's clock gate is a latch and an AND.
     - minor
     - The gate is the kit's sg13g2_lgcp_1, instantiated in the RTL so that synthesis keeps it,
       behind the kit's OR gate that stops the clock at the pin in sleep. The RTL benches compile
       the kit's own models of both cells. The stock OpenROAD flow times the routed block at its
       slow and fast Liberty corners with a 5% derate.
     - ``flow.setup_slack_ns`` 6.31 ns (slow), ``flow.hold_slack_ns`` 0.072 ns (fast),
       ``flow.route_violations`` 0 (met)
   * - 18
     - vbi cannot reach the level the first cut needed at slow_cold.
     - serious
     - Does not arise in the cell. Its servo drives the PMOS load's gate, and vbi is vb through a passive filter, with Mi at M1's density: vbi reads 0.932 V at slow_cold, 208 mV below vdd (an operating point of the ac bench's netlist, extracted core). The reworked servo on vbi, not in the cell, put it at 0.921 V.
     - operating point of the ``ac`` bench at slow_cold (not a printed figure)
   * - 21
     - The bank's off switches load Mi's gate and push code 7 up at the slow corners.
     - serious
     - The switches' capacitance is in every core run; code 7 over code 0 reads 1.33 to 1.36 over the corners on the best point, below the 1.4 limit. In the chain with the drawn first-cut core, the wiring moved the delay's peak over Rp below code 7, and the bank's resistors were halved to keep every step positive (``doc/failures.rst``).
     - ``codes.delay_ratio`` 1.129 to 1.150 and ``codes.delay_step_min_ps`` 0.68 ps at every corner, extracted core (open)
   * - 23
     - The first servo had the wrong sign for vbi.
     - minor
     - The reworked servo puts d on the output side of its pair, so a rise of d lowers vbi. It is not in the cell, whose servo drives the PMOS load's gate, for which the first cut's sign is right.
     - ``servo.phase_margin_deg`` of the cell's servo, 82.8 degrees worst (met)
   * - 24
     - Power had no margin at the top.
     - minor
     - The all-pass core drew about 6 to 11 mA over the corners and the reworked bias and servo 0.9 to 1.2 mA together, over their 0.5 mA budget. Neither is in the cell, which draws 8.05 mW at tt.
     - ``tran.power_mw`` (met)

Review of the drawn core, the model and the logic
-------------------------------------------------

Findings 25 to 30 came from running the landed cell whole on a clean clone and studying the core on
a small-signal model with the kit's per-mS figures. Findings 31 to 35 came from reading the model,
logic and flow work before it was built, and finding 36 from a run of the ac bench with an on-chip
coupling capacitor.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 25
     - At 80 ps the gate-resistor inductor must be inductive from 0.5 GHz, which needs gm_i of about 8 times g1, while Q = 1/sqrt(3) allows at most about 13 fF per mS of g1 on t and the sink alone brings about 21 fF. The best corner-held point of a model search reached about 21% and 2.1 dB, with -14 to -16 dB of core gain.
     - serious
     - Delay flatness, the gain floor and input compression are marked out of reach in the locked limits, each with three recorded attempts (``doc/failures.rst``, ``doc/attempts/``). They stay binding and are printed unmet. The delay range is not marked, because an all-pass core's delay follows Rp.
     - ``ac.delay_dev_pct``, ``ac.gain_min_db``, ``p1db.p1db_dbm`` at every corner (open, out of reach)
   * - 26
     - The 1 GHz delay runs from 58.9 to 116.5 ps over 30 fixed-seed samples at tt (sigma over mean 0.161), and sample 4 has 4.79 dB of gain ripple. The vb offset correlates only 0.18 with the delay.
     - serious
     - Not fixed in the cell. One threshold at a time moved by its own sigma at tt ranks the sink current's sources first: the constant-gm loop's 1 by 0.13 um device gives 56% of the delay variance, the 3 um mirror diode 18% and the loop's other device 15%, while M1, R1, Mi, the load and the servo's pair give under 1% together. A low sink current drives the cell toward peaking, which is the pattern of sample 4. A loop of four times the area halved its share on a copy of the bias block at no change in the ac figures at tt and slow_cold, but was not run on the wake, start-up and pd benches and is not in the cell. The next core attempt must bring the delay's sigma to about 3.4 ps. With the 14.7 pF of on-chip coupling the 10 samples read at most 1.44 dB, so gain_flatness_mismatch is now met, while the delay's sigma over mean is still 0.138. The MIM instances take mismatch draws of their own, so the same seeds now draw other samples, and the pass is not evidence of a narrower spread.
     - ``ac.gain_flat_db`` with 10 samples (met, 1.44 dB); ``ac.delay_1g_ps`` sigma over mean with 30 samples (stretch); ``doc/attempts/gain_flatness_mismatch_1.rst``
   * - 27
     - The review table named fixes that live in reworked blocks, not in the cell.
     - minor
     - Findings 13, 14 with 19 and 22, 15 with 20, 18, 23 and 24 now say whether the fix is in the cell, with the cell's own figure. The cases not fixed in the cell are the items ``vbi-decoupling`` and ``gm-regulation`` of ``signoff/pending``.
     - this table; ``signoff/pending``
   * - 28
     - The first-cut core's delay rises below the band, to about 140 ps at 0.2 GHz and 500 ps at 0.1 GHz at tt, from vbi's filter and the resistive tank.
     - minor
     - Not fixed in the cell (finding 13). The cell reads 497 ps at 0.1 GHz and 139 ps at 0.2 GHz at tt, 421 to 559 ps and 139 to 150 ps over the corners. The datasheet will show it.
     - ``ac`` bench data below the band; ``vbi-decoupling`` in ``signoff/pending``
   * - 29, 31
     - A model built on 2*g1*L cannot agree with this core, and even the KCL at d with only M1's gm leaves out about half the delay, because M1's Cgd acts through the near-cancelled numerator.
     - serious
     - The model applies KCL at t, d, Mi's gate and Ms's gate with every element measured, including M1's Cgs, Cgd and body transconductance, the capacitance between d and t, the Rp bank at every code and Ms's Miller path through its mirror gate, and then, since the follower was replaced, the gain stage's gate behind its coupling capacitor from d, the stage's drain at out and the next cell's input as nodes of their own. The single-branch tank, the plain KCL at d and a follower of one pole were tried and failed (``doc/failures.rst``).
     - ``model.delay_err_pct``: 0.87% at tt, 0.34% at slow_cold, 1.72% at fast_hot, 0.83% at slow_hot, worst of codes 0, 4 and 7 (met)
   * - 32
     - Block benches biased like tt at every corner would put the model's parameters 10 to 25% off.
     - serious
     - The model bench measures every element on the whole cell at each corner's own bias, with the next cell as the load, by AC current injected at in, t, d, Mi's gate, Ms's gate, out and the next cell's input. Nothing is fitted to the cell's delay.
     - ``model.delay_err_pct`` at every corner (met)
   * - 33
     - The kit's clock-gating cell draws about 1.3 uA at 100 MHz with its gate closed, against 1.06 uA to spare in sleep at fast_hot.
     - serious
     - Measured first: clocked alone with its gate closed it added 1.35 uA at fast_hot, and 0.07 uA behind the OR gate that now stops the clock at the pin. The routed sequencer then leaked 2.19 uA, so it was cut to 15 registers and the keeper was weakened. The sleep budget is in ``doc/sleep_budget.rst``.
     - ``pd.idd_ua`` at every corner with the sequencer's netlist: 4.52 uA at fast_hot (met)
   * - 34
     - ready rose about 161 ns after pd's fall, 37 ns before the tone settled at slow_cold.
     - serious
     - OUT_CYCLES was raised from 4 to 10, so ready rises about 221 ns after pd's fall. The wake bench prints the margin at every corner as a row of the project's own configuration, and the sequencer bench checks the model's output after ready with the settling times of tt and slow_cold. With the old counts the sequencer bench fails (0.92 dB at slow_cold).
     - ``wake.ready_margin_ns``: 21.3 ns at slow_cold, 64.2 ns at tt, with the on-chip coupling (met); ``logic.failures`` 0 (met)
   * - 35
     - A model fault as first described is not caught, because the model bench re-measures the faulted cell.
     - serious
     - The circuit fault for the model is R1 drawn at half its length in the layout script. R1 falls from 225 to 131 ohm (the contacts do not shrink), gm1*R1 from 3.7 to 2.1, and the core's gain changes sign, so the tone delay reads 399 ps at tt and the model follows it to a negative group delay.
     - the ``[[fault]]`` on ``function_tt``
   * - 36
     - The ideal 1 nF between the cell and the next cell is far larger than needed.
     - minor
     - The benches now join the cells through 14.7 pF of MIM (second review, case 6). Every row of the ac, wake and start-up benches holds at tt and slow_cold, the wake-up at slow_cold at exactly 200 ns.
     - ``ac``, ``wake`` and ``startup`` benches at tt and slow_cold

Review of the gain stage and matching work
------------------------------------------

Findings 37 to 44 came from reading the plan for the gain stage, the matching resize and the
core's fourth attempt before they were built. Every figure in the last column is from the sign-off
run ``signoff run signoff/sibtau.toml`` (extracted core, other blocks schematic) unless it names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 37
     - The gain stage had no delay budget, while the longest code read 86.4 of 95 ps at slow_hot.
     - serious
     - The stage was held to 6 ps at 1 GHz at slow_hot, coupling included. The first two versions, after the follower, added 26 and 14.5 ps, because the follower then drove the stage's gate. The stage now replaces the follower, its gate coupled from d, and adds 4.1 ps at slow_hot (88.0 against 83.9 ps at code 4, ac bench, with and without the stage). Code 7 did not have to move.
     - ``codes.delay_max_ps``: 91.8 ps at slow_hot, 91.9 ps at slow_cold (met); the stage's record, ``doc/attempts/gain_stage_1.rst``, with the delay with and without the stage at every corner
   * - 38
     - A stage between d and the follower has no headroom.
     - serious
     - The stage after the follower was built first (74.8 ps and -5.37 dB at tt, 96.7 ps at slow_hot). A stage DC-coupled at d needed a source bypass far above 20 pF (84 to 101 ps at tt with 20 pF). The stage that stands is AC-coupled from d through 3 pF and replaces the follower, so the follower's gate needs no second coupling (70.1 ps and -7.94 dB at tt).
     - the stage's record, the placements' figures at tt and slow_hot
   * - 39
     - The stage's coupled gate and its drain are not at their levels at wake-up.
     - serious
     - While out_en is low a switch shorts the gate's 7 kohm, so the gate and its 3 pF reach their bias from the replica before out_en, and a footer keeps the stage off, so out stays at its keeper's level. Asleep the gate is held at vbr, within about 0.15 V of its awake bias, with no current, and three long devices hold out near 0.6 V, though with fast devices at 105 C it falls well below its awake level. A gate held at ground or left to the replica cost 7.7 and 10.1 uA after entry, and a stage without a footer moved out by 0.65 V at out_en (``doc/failures.rst``).
     - ``wake.settle_ns``: 126 ns at tt, 124 at slow_cold, 133 at fast_hot, 127 at slow_hot (met, within 180 ns); ``pd.idd_ua`` at 105 C: 2.08 uA at tt, 1.24 at slow_cold and slow_hot, 4.85 at fast_hot (met)
   * - 40
     - The ripple budget left out the mismatch row.
     - serious
     - The matching resize landed with the stage. The stage's own gain rises by about 0.2 dB from 1 to 4 GHz, and the resize narrowed the spread of the core's current, so the worst ripple over the samples fell.
     - ``ac.gain_flat_db`` over the 10 samples: 0.74 to 1.08 dB (met, 1.46 dB before the resize); over the 30 samples of the delay row 0.51 to 1.40 dB
   * - 41
     - The area rule cannot reach the stretch row.
     - serious
     - The bias was sized by area to 0.06 only, with the loop, its mirrors and the core's diode as separate instances, for about 2.2 mA. The stretch row is left to the core's sensitivity to the sink current in the core's fourth attempt.
     - ``ac.delay_1g_ps`` over 30 samples: sigma over mean 0.036 (0.175 before the resize, stretch row missed); ``tran.power_mw`` 10.2 mW at tt (8.05 mW before the resize and the stage)
   * - 42
     - The stage's current was under-budgeted.
     - minor
     - With the follower gone, the stage takes about 3.3 mA at tt, slightly less than the follower's 3.4 mA, and the gain it gives is bounded by the next cell's input and the delay budget rather than by its current (``doc/attempts/gain_stage_1.rst``).
     - ``tran.power_mw``: 10.2 mW at tt (met)
   * - 43
     - The core attempt left the fast_hot tone delay without margin.
     - minor
     - A target of the core's fourth attempt, which is the next work. With the stage the code-4 tone reads 63.6 ps at fast_hot.
     - ``tran.delay_ps`` at fast_hot: 63.6 ps (met)
   * - 44
     - The mismatch ranking was stale.
     - minor
     - The contribution runs were repeated on the cell with the MIM coupling before and after the resize. Their sum fell from 0.108 to 0.035 of the mean, and the largest share after the resize is xna's at about 0.020.
     - ``doc/attempts/delay_mismatch_1.rst``
   * - 45
     - The wake-up row was judged from a settled sleep only; after a power-up asleep the first wake-up took 208 to 342 ns.
     - serious
     - The bias block primes the pins after the ramp.
     - ``first_wake.settle_ns``: 126 to 162 ns (met)
   * - 46
     - Three statements claimed too much: where compression fails, out's level asleep, and ready after a supply ramp.
     - minor
     - Each is narrowed where it stands.
     - the README, the datasheet, ``signoff/pending``
