Delay with mismatch: sizing the bias for matching
=================================================

The 1 GHz delay of a cell spread with local mismatch by a sigma over mean of 0.169 over the 30
fixed-seed samples at tt, more than the whole code range. The spread comes from the tank's sink
current, which the constant-gm loop in the bias block sets through the sink mirror in the core.
Every device in that path was a minimum-length device of a few square micrometres, so its
threshold draw moved the sink current by several percent. The stretch row asks for 0.0167, and the
target of this resize was 0.06, with no single device above a third of that.

The resize:

- The loop's diode xna became 18 separate 1 um slices and its K = 4 device xnb 18 separate 4 um
  devices, with rs lowered from 2.6 kohm to 144 ohm for the same gm*R at 18 times the current. Both
  keep L = 0.13 um, so that gm*R still tracks M1. The contribution runs below are of that version.
  In the cell the slices are now six of three fingers each (3 um and 12 um), because with 18 the
  sleeping operating point at slow_cold did not converge (``doc/failures.rst``). The kit scales a
  threshold draw with the instance's area, so six slices of three fingers average as well as 18
  single ones. Only the 2 nm length draws average over six instead of 18, which raises the xna and
  xnb length rows below by a factor of about 1.7, to about 0.5 ps each.
- The loop's PMOS mirrors are four separate 18 um devices on each side.
- The core's mirror diode XMR became six separate 3 um fingers fed with 600 uA, and the sink's
  ratio went from 28 to 14/3 for the same sink current.
- The start-up tail is four copies of ir, because the loop's gates on vp now carry about 1 pF.

The cost is about 2.2 mA at tt, 1.44 mA of it in the loop.

Method
------

The method is that of the first attempt on the gain ripple with mismatch. Each device's threshold
was moved by its own sigma, up and then down, through a DC source in series with its gate in a copy
of a run folder of the ac bench at tt, with the drawn core extracted and the other blocks as
schematics. A resistor was moved through its width, and a length through l. The half difference of
the two delays is the device's one-sigma effect, and the shares are of the sum of squares. After
the resize, a group of separate instances (the loop's slices, the diode's fingers) was moved
together by the sigma of its mean. For the loop's slices that step was taken for 16 draws, not 18,
so the xna and xnb rows after the resize read about 6% high.

.. list-table:: One sigma at a time, 1 GHz delay at tt, before and after the resize
   :header-rows: 1

   * - Device
     - Before: sigma, effect (ps), share
     - After: sigma, effect (ps), share
   * - xna, loop diode, threshold
     - 10.82 mV, 5.21, 53.8%
     - 2.71 mV, 1.38, 35.2%
   * - XMR, sink mirror diode, threshold
     - 6.25 mV, 3.05, 18.4%
     - 2.55 mV, 1.26, 29.6%
   * - xnb, loop K = 4 device, threshold
     - 5.41 mV, 2.74, 14.8%
     - 1.35 mV, 0.74, 10.1%
   * - XMS, sink, threshold
     - 1.18 mV, 0.61, 0.7%
     - 1.18 mV, 0.62, 7.2%
   * - XR1, feedback resistor
     - 1.0%, 0.41, 0.3%
     - 1.0%, 0.42, 3.3%
   * - XMR, length
     - 2 nm, 0.95, 1.8%
     - 0.82 nm, 0.40, 3.0%
   * - xnb, length
     - 2 nm, 1.16, 2.6%
     - 0.5 nm, 0.31, 1.8%
   * - xna, length
     - 2 nm, 0.97, 1.8%
     - 0.5 nm, 0.26, 1.3%
   * - xpb, loop PMOS, threshold
     - 1.56 mV, 0.91, 1.6%
     - 0.39 mV, 0.25, 1.1%
   * - root sum of squares, 30 devices and draws
     - 7.11 ps, 0.108 of 65.90 ps
     - 2.32 ps, 0.035 of 66.42 ps

The runs before the resize were made on the cell with the MIM coupling to the next cell, so they
replace the earlier ranking that used an ideal 1 nF. Their sum, 0.108 of the mean, still falls
short of the 0.169 that the 30 samples give, because the samples also draw mobility and width, and
the effects add with signs and in products that single steps do not show. After the resize the
largest single share is xna's at 0.021 of the mean (0.020 with 18 draws), against the target of a
third of 0.06.

The 30 samples
--------------

.. list-table:: ac bench at tt, 30 fixed-seed samples, sigma over mean of the 1 GHz delay
   :header-rows: 1

   * - Cell
     - Delay at 1 GHz (ps)
     - Sigma over mean
     - Ripple over 30 samples (dB)
   * - before the resize
     - 54.5 to 101.4
     - 0.169
     - 0.07 to 2.77
   * - after the resize, output follower
     - 61.1 to 69.1
     - 0.028
     - 0.46 to 1.04
   * - after the resize, gain stage (sign-off run)
     - 65.3 to 74.1
     - 0.033
     - 0.54 to 1.22

The spread with the gain stage in place comes from the sign-off run's ac bench, whose 30 samples
are other draws than before, because the stage added instances. It is 0.033 of the mean, below the
target of 0.06 and twice the stretch row's 0.0167. Active power at tt rose from 8.05 to 10.2 mW
(tran bench) with the resize and the stage together, the resize taking about 2.2 mA of it.
