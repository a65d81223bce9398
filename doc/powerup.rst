Wake-up after a power-up asleep
===============================

A cell that powers up with pd high sleeps with its input coupling capacitor discharged, because the
sleeping reference holds ``in`` on a fraction of a microamp. After a 10 us sleep, ``in`` is still at
18 mV at fast_hot and 3 mV at slow_hot (the pd bench's deck with the supply ramped, by hand). When
pd falls, vb's pull-up charges the capacitor, and ready waits for vb_ok, the bias block's detector
that rises once the pull-up has let go.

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

Run with ``make powerup`` on the circuits, benches and sequencer logic of commit 741fe6b, with the
gain stage and the matched bias; what changed after the run is comments in the RTL, the documents,
the model's default settling time and the sequencer testbench's settling times (extracted core,
other blocks schematic, sequencer RTL in co-simulation). Times are from pd's fall at 10 us.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Settle time (ns)
     - bias_en (ns)
     - ready (ns)
     - ready's margin (ns)
   * - tt
     - 273
     - 21.3
     - 471
     - 198
   * - slow_cold
     - 326
     - 21.3
     - 541
     - 215
   * - fast_hot
     - 208
     - 21.3
     - 421
     - 213
   * - slow_hot
     - 342
     - 21.3
     - 521
     - 179

ready rises after the tone has settled at every corner, 179 ns later at the least (slow_hot). The
first wake-up after a power-up asleep takes 208 to 342 ns, longer than the 200 ns that the
wake-up row allows from a settled sleep and than the 124 to 133 ns that the wake bench gives from
one, because the pull-up must first charge the input's coupling capacitor from near 0 V. ready
rises 200 to 320 ns later than from a settled sleep (221 ns), once vb_ok has risen. A later
wake-up starts from a settled sleep. The wake-up row itself is judged by the wake bench from the
settled sleeping state.

The same run before the gain stage and the matching resize (commit e3f9713) gave 220 to 364 ns
of settling and 157 ns of ready's margin at the least. The first wake-up is bound by the input's
coupling capacitor, not by the cell's blocks, so the stage shortened it by 9 to 22 ns only.
