Sleep budget
============

Asleep, the cell must draw at most 5 uA from vdd at 105 C at every corner. The pd bench measures it
twice: 300 to 400 ns after pd rises on a cell that the sequencer has woken (the entry figure), and
100 to 200 ns into a run that starts asleep (the settled figure). The row takes the larger. The
sequencer's routed netlist sits on the measured supply at transistor level, clocked at the pin at
100 MHz, and drives the analog pins through the kit's buffers.

Shares at fast_hot
------------------

fast_hot (ff, 1.26 V, 105 C) is the binding corner. The split below comes from the pd bench's deck
at fast_hot with the sequencer moved onto a supply of its own, run by hand on a copy of the
sign-off deck (``signoff sim signoff/sibtau.toml pd --corner fast_hot``, extracted core, other
blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Share
     - Settled (uA)
     - Entry (uA)
   * - analog blocks and the kit's output buffers
     - 2.30
     - 3.20
   * - sequencer, 15 registers and the kit's clock-gating cell
     - 1.32
     - 1.32
   * - total (pd bench)
     - 3.62
     - 4.52

The entry figure is 0.9 uA above the settled one, because out and the vb reference are still
moving 300 ns after entry. The keeper on out recharges the 14.7 pF to the next cell, and the vb
follower's 256 um loads turn off slowly once their tail has gone. Within the analog share the
reference divider draws 0.30 uA and the vb follower's weak tail 0.30 uA (device currents printed by
ngspice at the end of the settled run, by hand).

Clock
-----

The kit's clock-gating cell draws current whenever its clock input toggles, even with its gate
closed. Clocked alone at 100 MHz with its gate held low, it added 1.35 uA to the settled figure at
fast_hot (pd bench deck by hand, 4.05 against 2.70 uA, before the sequencer netlist joined). The
sequencer therefore stops the clock at the pin with the kit's OR gate, which pd holds high, ahead of
every register and of the clock-gating cell. With that gate ahead of it, the same cell added
0.07 uA. In sleep the sequencer's share is leakage only.

How the share was won
---------------------

The first routed sequencer leaked 2.19 uA at fast_hot and took the entry figure to 6.29 uA. The
flow no longer buffers the ports, the clock tree uses the kit's smaller buffers, the counter has
4 bits and the state is a thermometer whose bits are the enables. That cut the sequencer to
1.32 uA. The keeper's devices were lengthened, its pull-up from 0.13 to 4 um, which took about
0.85 uA off the entry figure. ``doc/failures.rst`` has the steps.
