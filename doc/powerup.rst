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

Run with ``make powerup`` before the sources were committed as they stand, on the same circuits,
benches and sequencer logic as commit e3f9713; what changed after the run is comments in the RTL,
the documents, the plotting and datasheet scripts and the tests (extracted core, other blocks
schematic, sequencer RTL in co-simulation). Times are from pd's fall at 10 us.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Settle time (ns)
     - bias_en (ns)
     - ready (ns)
     - ready's margin (ns)
   * - tt
     - 282
     - 21.3
     - 471
     - 189
   * - slow_cold
     - 335
     - 21.3
     - 541
     - 206
   * - fast_hot
     - 220
     - 21.3
     - 411
     - 191
   * - slow_hot
     - 364
     - 21.3
     - 521
     - 157

ready rises after the tone has settled at every corner, 157 ns later at the least (slow_hot). The
first wake-up after a power-up asleep takes 220 to 364 ns, longer than the 200 ns that the
wake-up row allows from a settled sleep, because the pull-up must first charge the input's
coupling capacitor from near 0 V. ready rises 190 to 320 ns later than from a settled sleep
(221 ns), once vb_ok has risen. A later wake-up starts from a settled sleep. The wake-up row
itself is judged by the wake bench from the settled sleeping state.
