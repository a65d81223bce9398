Sleep budget
============

Asleep, the cell must draw at most 5 uA from vdd at 105 C at every corner. The pd bench measures it
twice: 300 to 400 ns after pd rises on a cell that the sequencer has woken (the entry figure), and
100 to 200 ns into a run that starts asleep (the settled figure). The row takes the larger. The
sequencer's routed netlist sits on the measured supply at transistor level, clocked at the pin at
100 MHz, and drives the analog pins through the kit's buffers.

Shares at fast_hot
------------------

fast_hot (ff, 1.26 V, 105 C) is the binding corner. The totals come from the sign-off run's pd
bench (extracted core, other blocks schematic, the sequencer's routed netlist). The sequencer's
share was measured with the sequencer moved onto a supply of its own, on a copy of the sign-off
deck run by hand, and is unchanged since. The gain stage's share comes from the device currents
that ngspice printed at the sleeping operating point of the same deck, run by hand before the
prime joined the bias block and the stage. The other analog blocks' share is the rest of the
total.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Share
     - Settled (uA)
     - Entry (uA)
   * - gain stage: keeper, drain switch and enable inverters
     - 0.82
     - 0.82
   * - other analog blocks and the kit's output buffers
     - 2.14
     - 2.71
   * - sequencer, 15 registers and the kit's clock-gating cell
     - 1.32
     - 1.32
   * - total (pd bench)
     - 4.28
     - 4.85

Of the gain stage's share, 0.67 uA flows through its keeper into the stage itself, which leaks
0.73 uA through its footer with its gate held at vbr, and 0.12 uA through RD's open switch. The
footer is 324 um wide for a gain cost of about 0.3 dB. A 120 um footer cost about 0.4 dB more at
slow_hot (ac runs of the sign-off deck); its leakage was not run, and would be expected to fall
about with width. Footers 0.2 and 0.3 um long leaked more, not less (1.9 to 2.4 uA at the same
sleeping operating point). The 4.5 uA aimed for at fast_hot is therefore not reached.

The prime's detector, hold and run gates and the stage's precharge together draw about 0.02 uA at
the sleeping operating point at fast_hot (device currents of the pd bench's deck, run by hand).

The entry figure is 0.57 uA above the settled one, because the stage's gate and coupling capacitor
move from their awake bias to vbr after entry, and vb's weak sleeping follower restores the charge
that this takes through d. Discharging the gate instead, or leaving it to the replica, had put the
entry figure at 7.7 and 10.1 uA (``doc/failures.rst``). Within the analog share the reference
divider draws 0.30 uA and the vb follower's weak tail 0.30 uA (measured before the gain stage).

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
1.32 uA. The follower's keeper, since replaced with the follower, was lengthened, its pull-up from
0.13 to 4 um, which took about 0.85 uA off the entry figure. ``doc/failures.rst`` has the steps.
