Wake-up after a power-up asleep
===============================

A cell that powers up with pd high would sleep with its input coupling capacitor discharged,
because the sleeping reference holds ``in`` on a fraction of a microamp. The bias block therefore
primes the pins after the ramp: its detector sees vb far below its reference, and the block runs
vb's follower and pull-up, with its current outputs off, while the gain stage precharges ``out``,
until the pull-up lets go. The sign-off's first_wake bench holds the first wake-up to the wake-up
row with pd released 900 ns after the ramp. This run sleeps 10 us instead, so that the cell has
slept well past the prime's end before pd falls.

The run
-------

``make powerup`` runs ``benches/powerup.sp`` at the four corners with
``signoff sim benches/powerup.toml powerup``. vdd ramps from 0 in 100 ns with pd high, rst_n is
released at 150 ns, and pd falls at 10 us. A -20 dBm tone at 1 GHz starts at 9.9 us. The wake
bench's figures are taken from pd's fall: the settle time against a second chain held awake from
the start, bias_en's and ready's rise, and ready's margin over the settle time. The step is capped
at 1 ns rather than the wake bench's 50 ps, so the tone after the release is resolved by the step
control alone (reltol 1e-4). At 50 ps a corner would take about five hours of one core.

The delay core is extracted and the other blocks are schematics, as in the sign-off run. The
sequencer is its RTL in co-simulation.

Results
-------

Run with ``make powerup`` on the circuits, benches and sequencer logic of commit 4f07696, with the
prime (extracted core, other blocks schematic, sequencer RTL in co-simulation). Times are from pd's
fall at 10 us.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Settle time (ns)
     - bias_en (ns)
     - ready (ns)
     - ready's margin (ns)
   * - tt
     - 127
     - 21.3
     - 221
     - 94.2
   * - slow_cold
     - 124
     - 21.3
     - 221
     - 97.3
   * - fast_hot
     - 143
     - 21.3
     - 221
     - 78.2
   * - slow_hot
     - 164
     - 21.3
     - 221
     - 57.3

The first wake-up after 10 us asleep settles in 124 to 164 ns, within the wake-up row's 200 ns at
every corner, and ready rises at its count of 10 cycles after out_en, 57 ns or more after the
tone has settled (slow_hot). ready no longer waits for vb_ok, because vb is at its level when pd
falls. At slow_hot the settle time is 35 ns longer than from the first_wake bench's 1 us of sleep
(129 ns) and from a settled sleep (127 ns, wake bench); this run saved no internal node, so the
cause was not traced.

The same run on the cell before the prime (commit 741fe6b) gave 208 to 342 ns of settling, with
ready 421 to 541 ns after pd's fall, once vb_ok had risen (``doc/failures.rst``).
