Sibtau datasheet
================

Sibtau is a tunable true-time-delay cell for the receive channels of a wideband phased array on
IHP SG13G2 at 1.2 V. One cell delays a signal by about 51 to 92 ps from 0.5 to 4 GHz, set by a
3-bit code, and sleeps behind a power-down pin with a sequenced wake-up. You place one cell, or a
line of cells, in each array channel between the low-noise amplifier and the combiner, and set
each channel's code for the steering angle.

The delay comes from a second-order Pade all-pass around one common-source device. Its source sees
a tank made of a gate-resistor active inductor, and a binary-weighted bank of rppd resistors in the
inductor's gate tunes the tank. A common-source gain stage, AC-coupled from the core, drives the
next cell, and a sequencer wakes the bias, the bank and the output in turn.

.. image:: plots/delay_gain.png

Every figure in this datasheet comes from a named run. Unless a line says otherwise, it is the
sign-off run ``signoff run signoff/sibtau.toml`` over the four corners, which simulates the delay
core as drawn and extracted (capacitance only) with the other blocks as schematics, and drives the
next cell through 14.7 pF of MIM. The table of rows below is written from that run's own report by
``tools/datasheet.tcl``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 30 44

   * - Pin
     - Direction
     - Level
     - Function
   * - in
     - analog in
     - vb, about 0.9 V, asleep and awake
     - RF input, DC-coupled to the input device's gate
   * - term
     - analog
     -
     - top of the 50 ohm termination; tie it to ``in`` on the first cell of a line and leave it
       open on later cells
   * - out
     - analog out
     - about 0.5 to 0.67 V awake; asleep held by a weak keeper near 0.6 V, but falls well below
       its awake level with fast devices at 105 C
     - gain stage's drain
   * - iref
     - analog in
     - 20 uA into the pin
     - reference current from the chip's bias block, opened in sleep
   * - code[2:0]
     - digital in
     - 0 or vdd
     - delay code, 0 shortest and 7 longest
   * - pd
     - digital in
     - high sleeps
     - power-down request
   * - clk
     - digital in
     - 100 MHz
     - sequencer clock
   * - rst_n
     - digital in
     - low resets
     - asynchronous reset of the sequencer
   * - ready
     - digital out
     -
     - high once the wake-up has ended and vb is at its level; after a supply ramp the delay
       still settles for up to about a microsecond after ready rises
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
     -

Operating conditions
--------------------

The cell is specified from 1.14 to 1.26 V and from -40 to 105 C, with iref at 20 uA and clk at
100 MHz. The sign-off corners are tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C), fast_hot
(ff, 1.26 V, 105 C) and slow_hot (ss, 1.14 V, 105 C), with the kit's matching resistor and
capacitor corners. The cell draws about 10 mW awake and a few microamps asleep.

Driving and loading
-------------------

The input sits at vb, the cell's own reference, whether the cell sleeps or not, so a source must
reach ``in`` through a coupling capacitor. The benches use 1 nF from a 50 ohm source, which stands
for the board's capacitor. A series capacitor on chip would have to be about 300 pF to keep its
high-pass out of the delay at 0.5 GHz, so place it off the macro.

``out`` is the drain of the gain stage, about 150 ohm of rppd behind its switch, so its gain is
set by the load. It expects the next cell's input behind 14.7 pF of MIM, two 70 by 70 um cap_cmim
in parallel with their bottom plates on ``out``: about 95 ohm in band, R1 over one minus the next
core's all-pass, with the input device's gate capacitance. Every figure in this datasheet is taken
with that load. The next cell holds its own input at its own vb, so the capacitor only has to pass
the band. A lighter load raises the gain and a heavier one lowers it and adds delay, because the
stage's output resistance is about 150 ohm against that load. The last cell of a line must drive a
load of the same kind, for example a dummy cell or about 100 ohm behind the same capacitor. The
interface of a longer cascaded line, with the delay and gain that each cell adds, is not yet
designed, and ``cascade`` stands in ``signoff/pending`` for it.

Below 0.5 GHz the delay rises steeply (about 140 ps at 0.2 GHz at tt, ac bench), because vbi, the gate bias of
the inductor's device, is no AC ground for the Rp bank there. Keep the signal above 0.5 GHz.

Wake-up
-------

.. image:: plots/wake.png

The sequencer wakes the cell in four steps after pd falls. The counts are parameters of
``rtl/sibtau_seq.sv``.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Step
     - Clock edge after pd's fall
     - What happens
   * - bias_en
     - 3rd
     - the bias block, the servo and the tank's fixed branch start
   * - bank_en
     - 11th
     - the code is loaded into the Rp bank and the sink starts
   * - out_en
     - 13th
     - the gain stage's footer and drain resistor switch on, and its gate's preset ends
   * - ready
     - 23rd, or the third edge after vb_ok rises if later
     - the tone is settled and vb is at its level; after a supply ramp the delay still settles for
       up to about a microsecond after ready rises

The clock must run while the cell wakes, and may keep running asleep: an OR gate at the clk pin,
which pd holds closed, stops it ahead of every register and ahead of the kit's clock-gating cell,
so a sleeping cell draws no clock current. pd's rise drops every enable at once without a clock
edge. rst_n resets the sequencer asynchronously, and the clock runs during reset.

From a settled sleep, ready rises about 221 ns after pd's fall. The tone at ``out`` is within
0.5 dB of its settled amplitude 124 to 133 ns after pd's fall over the corners (wake bench), 88 ns
or more before ready. ready also waits for vb_ok, a level
detector in the bias block that is high once vb's pull-up has let go, with vb within about 30 mV of
its level.

After a supply ramp with pd high, the bias block primes the pins before the first wake-up. Its
detector sees vb far below its reference, and the block runs vb's follower and pull-up, with its
current outputs off, and the gain stage precharges ``out``, until the pull-up lets go. The input's
1 nF coupling capacitor and the 14.7 pF to the next cell are then charged, which the sleeping
reference, a fraction of a microamp, would take milliseconds to do. The prime ends 0.60 to 0.81 us
after the start of a 100 ns ramp (fast_hot and slow_cold, first_wake bench). With pd released
900 ns after the ramp, the tone settles 126 to 162 ns after pd's fall and ready follows 59 ns or
more later (first_wake bench, worst at fast_hot). A wake-up that begins before the prime has ended
was not run; it starts with the capacitors partly charged, and ready waits for vb_ok.
``doc/powerup.rst`` has a first wake-up after 10 us asleep at every corner.

Power-down
----------

Asleep, the bias gates are discharged to their rails, iref's path is opened, the gain stage's
footer and drain switch open with its gate held at vbr, and the sequencer's clock is stopped at
the pin. The reference that holds vb, a weak
keeper on ``out`` and the leakage of the sequencer and of the analog blocks remain.
``doc/sleep_budget.rst`` gives the share of each.

Step response
-------------

.. image:: plots/step.png

Model
-----

.. image:: plots/model.png

``model/sibtau_model.sv`` is a timed real-number model of the cell for system simulations. The
model bench measures every element on the whole cell at each corner, and the plot compares the
model's 1 GHz delay with the cell's at codes 0, 4 and 7. The README describes its ports and
parameters.

Layout
------

.. image:: layout.png

The delay core is drawn and extracted. It is 49.1 by 41.7 um. The other blocks are schematics, and
the sequencer is placed and routed by the kit's stock OpenROAD flow.

Specification and results
-------------------------

Each row of the specification is listed with its limit, the worst figure over the corners and
where it comes from. Rows marked out of reach are missed with the architecture as it stands, each
with three recorded attempts, and are printed unmet at every sign-off.

.. include:: datasheet_rows.rst
