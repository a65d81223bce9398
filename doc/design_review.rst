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
     - ``servo.phase_margin_deg`` 82.8 to 90.7 degrees with the 1 nF bench
       capacitors in place. ``wake.settle_ns`` 155 ns at tt, 198 ns at slow_cold (met).
       ``startup.delay_ps`` 51.6 to 90.5 ps (met)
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
     - The model will also take the tank's series resistance, R1*Cd and the follower. The model
       is not built yet and its row is listed in ``signoff/pending``.
     - ``model.delay_err_pct`` (pending)
   * - 8
     - R1 and M1 alone give about 4.8 nV/rtHz against the 4 nV/rtHz stretch row.
     - minor
     - None. The row is a stretch row and is reported.
     - ``noise.vn_in_nv`` at tt and slow_hot
   * - 9
     - P1dB is at risk at slow_cold from the follower's sink headroom.
     - minor
     - The vb window at slow_cold is part of the bias design. Probed at -10 dBm, the follower stays linear to 0.01 dB, and the compression comes from the core instead: M1 and Mi act as a source-coupled pair that loses 0.35 dB at slow_cold, and the cancellation of M1 against R1 at d multiplies it by 3.2 (``doc/attempts/compression_1.rst`` to ``compression_3.rst``, three attempts). Missed at slow_cold and open.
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
     - The sequencer gates its own clock once asleep and reopens it from pd's fall without a
       clock edge. The pd figure does not yet include the sequencer's transistor netlist, so the
       case stays open in ``signoff/pending``.
     - ``pd.idd_ua`` (pending for the logic's share)
   * - 3
     - A cell powered up asleep cannot pass signal for about 200 us, since the reference charges
       the input capacitor with microamps, yet ready rises.
     - serious
     - vb is driven by a linear follower with a strong one-sided pull-up that acts more than
       20 mV below vbr, so ``in`` reaches its level within about 1 us of power-up awake.
       ready is not yet tied to the reference, and no wake run starts from a power-up asleep, so
       the case stays open in ``signoff/pending``.
     - bias block runs; ``startup`` bench (pending for the asleep power-up)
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
     - The model bench is to measure L, loss and series resistance at every code and compare
       codes 0, 4 and 7. The model is not built yet.
     - ``model.delay_err_pct`` (pending)
   * - 6
     - Cells cannot be cascaded on chip, since the output sits 0.6 V below the next input and an
       on-chip coupling capacitor of 300 pF is impractical. An ideal 1 nF bench capacitor hides
       this.
     - serious
     - Not fixed. A PMOS follower with its output at vb, fed from d through a few pF, changes the
       architecture and needs its own review. The case is listed in ``signoff/pending``.
     - none yet

Review of the first schematic and of the revised plan
-----------------------------------------------------

Findings 11 to 24 came from reading the first schematic, rerunning its benches and reviewing the
revised plan. Figures name the bench that gave them. Rows marked not in CI come from block benches
of the reworked blocks. Those blocks were joined with the drawn all-pass core for attempt 3 of the
delay rows and were not kept, and they are not part of the cell.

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
     - The all-pass core's bench holds vbi behind 20 pF, and its delay is flat below the band (no rise at 0.2 GHz in the core study). The chain keeps the old filter until the all-pass core joins it.
     - core bench (schematic); chain not rerun
   * - 14, 19, 22
     - Wake-up waited for the servo to slew the load; Mi was off while the sink came up; the servo could not settle on 20 pF.
     - serious
     - The reworked bias presets the load, the fixed branch joins Mi's gate with bias_en, and the servo has about 0.88 mS on 27 pF at slow_cold, but it settled in 235 to 390 ns against 80 ns. It is not in the chain. In the chain, a linear vb follower and a hold on its reference brought the wake-up at slow_cold from 453 to 316 ns. A load preset from a copy of the sink's mirror, the core started with the bank and a stronger bias start-up brought it to 273 ns, and a 3 um pass device for the follower's sink gate, in place of 1 um, brought it under the row. A wider device also speeds the wake-up but lets the start-up tone read the drift of vb after a supply ramp (``doc/failures.rst``).
     - servo wake block bench (not in CI); ``wake.settle_ns`` of the chain, 198 ns at slow_cold (met)
   * - 15, 20
     - gm1*R1 drifted by 15 to 25% over the corners.
     - serious
     - The reworked bias regulates gm on replica slices of M1 against an rppd step: within 0.8% at slow_cold and fast_hot, 3.4% low at slow_hot (bias bench). Retuned to the drawn core it held 2.23 at tt, +0.7% at slow_cold, -4.7% at fast_hot and -10% at slow_hot. It is not in the chain.
     - bias bench (not in CI)
   * - 16
     - A 35 MHz ripple on out at start-up.
     - minor
     - Traced to the vb generator, which oscillated after a supply ramp (563 mV peak to peak). The bias block now drives vb with a linear follower and a one-sided pull-up.
     - ``startup.delay_ps``: 51.6 to 90.5 ps over the corners (met)
   * - 17
     - The sequencer's clock gate is a latch and an AND.
     - minor
     - To be mapped to the kit's clock-gating cell in the stock OpenROAD flow.
     - ``flow.setup_slack_ns``, ``flow.hold_slack_ns`` (not built)
   * - 18
     - vbi cannot reach the level the first cut needed at slow_cold.
     - serious
     - Mi at M1's density puts vbi near vb: 0.921 V at slow_cold, 219 mV below vdd, with the reworked servo.
     - servo bench with the reworked blocks (not in CI)
   * - 21
     - The bank's off switches load Mi's gate and push code 7 up at the slow corners.
     - serious
     - The switches' capacitance is in every core run; code 7 over code 0 reads 1.33 to 1.36 over the corners on the best point, below the 1.4 limit. In the chain with the drawn first-cut core, the wiring moved the delay's peak over Rp below code 7, and the bank's resistors were halved to keep every step positive (``doc/failures.rst``).
     - ``codes.delay_ratio`` 1.129 to 1.150 and ``codes.delay_step_min_ps`` 0.68 ps at every corner, extracted core (open)
   * - 23
     - The first servo had the wrong sign for vbi.
     - minor
     - The reworked servo puts d on the output side of its pair, so a rise of d lowers vbi.
     - servo bench
   * - 24
     - Power had no margin at the top.
     - minor
     - The all-pass core draws about 6 to 11 mA over the corners; the reworked bias and servo draw 0.9 to 1.2 mA together, over their 0.5 mA budget.
     - ``tran.power_mw`` (chain unchanged)
