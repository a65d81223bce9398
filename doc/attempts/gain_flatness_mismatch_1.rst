Gain ripple with mismatch, attempt 1: contributors
==================================================

The specification asks for at most 1.5 dB of gain ripple over 0.5 to 4 GHz in every one of 10
fixed-seed mismatch samples at tt. Over the 30 samples of the ac bench (drawn core extracted, the
other blocks as schematics) the 1 GHz delay runs from 58.9 to 116.5 ps, a sigma over mean of
0.161. Sample 4 reads 116.5 ps, 68% deviation, 4.79 dB of ripple and -21.9 dB of lowest gain, and
is the one miss among the first 10. Without it the other 29 samples give a sigma of 7.1 ps (0.104
of the mean). The vb offset explains little of the spread (a correlation of 0.18 with the delay).
This attempt ranks the devices behind the spread. It changes nothing in the cell.

Method
------

The kit draws local mismatch for every MOS instance through the threshold shift delvto, with a
sigma of 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos over the square root of W times
L, together with a mobility factor and absolute draws of W (4 nm) and L (2 nm) that do not scale
with area. An rppd takes a sheet resistance draw of 1.5% um over the square root of its area and
W and L draws of 0.01 um^1.5. The extracted core lists every finger as its own instance, so its
draws average over the fingers, while a multi-finger device in a schematic block takes one draw.

The kit's MOS subcircuit computes its threshold shift internally and passes none through, so each
threshold was moved by a DC source in series with the device's gate, once up and once down by the
device's own sigma. For the core these sources were placed in a copy of the extracted netlist from
a run folder, and for the servo and the bias block in copies of their schematics. A resistor was
moved by its own sigma through its width. The L draws of the three most sensitive devices were run
as well. Every row below is one ``signoff sim`` run of the ac bench at tt, with the drawn core
extracted and the other blocks as schematics. The unshifted copy reproduces the cell's own figures
exactly.

.. list-table:: One sigma at a time, tt, extracted core
   :header-rows: 1

   * - Device
     - Sigma
     - Shift
     - Delay at 1 GHz (ps)
     - Deviation (%)
     - Ripple (dB)
     - Lowest gain (dB)
   * - none
     -
     -
     - 67.52
     - 38.02
     - 0.95
     - -13.66
   * - xna, constant-gm loop, 1 um by 0.13 um
     - 10.82 mV
     - +1, -1
     - 63.03, 73.74
     - 35.54, 41.88
     - 1.25, 0.44
     - -13.08, -14.38
   * - XMR, sink mirror diode, 3 um by 0.13 um
     - 6.25 mV
     - +1, -1
     - 64.65, 70.79
     - 36.23, 40.17
     - 1.14, 0.70
     - -13.22, -14.11
   * - xnb, constant-gm loop, 4 um by 0.13 um
     - 5.41 mV
     - +1, -1
     - 70.58, 64.95
     - 39.87, 36.56
     - 0.71, 1.13
     - -14.02, -13.33
   * - xnb, length
     - 2 nm
     - +1, -1
     - 66.36, 68.73
     - 37.35, 38.74
     - 1.03, 0.85
     - -13.51, -13.81
   * - xna, length
     - 2 nm
     - +1, -1
     - 68.57, 66.58
     - 38.65, 37.48
     - 0.87, 1.02
     - -13.79, -13.54
   * - XMR, length
     - 2 nm
     - +1, -1
     - 68.52, 66.61
     - 38.66, 37.44
     - 0.87, 1.01
     - -13.80, -13.52
   * - xpb, loop PMOS diode, 4 um by 0.5 um
     - 1.56 mV
     - +1, -1
     - 66.61, 68.48
     - 37.50, 38.59
     - 1.01, 0.87
     - -13.54, -13.77
   * - XMS, tank sink, 84 um by 0.13 um
     - 1.18 mV
     - +1, -1
     - 68.14, 66.92
     - 38.42, 37.64
     - 0.90, 0.99
     - -13.75, -13.57
   * - xpa, loop PMOS, 4 um by 0.5 um
     - 1.56 mV
     - +1, -1
     - 68.06, 67.00
     - 38.34, 37.72
     - 0.91, 0.99
     - -13.72, -13.59
   * - XR1, 2 um by 1.47 um
     - 1.08%
     - +1, -1
     - 67.10, 67.98
     - 37.72, 38.35
     - 1.01, 0.88
     - -13.51, -13.81
   * - xrs, loop resistor, 1 um by 9.7 um
     - 0.59%
     - +1, -1
     - 67.91, 67.14
     - 38.25, 37.80
     - 0.92, 0.98
     - -13.70, -13.61
   * - xisout, Is output, 10 um by 0.5 um
     - 0.98 mV
     - +1, -1
     - 67.82, 67.23
     - 38.22, 37.83
     - 0.93, 0.97
     - -13.70, -13.61
   * - xind, servo input, 2 um by 0.5 um
     - 3.9 mV
     - +1, -1
     - 67.28, 67.76
     - 37.92, 38.12
     - 0.94, 0.95
     - -13.66, -13.66
   * - xinr, servo input, 2 um by 0.5 um
     - 3.9 mV
     - +1
     - 67.76
     - 38.12
     - 0.95
     - -13.66
   * - XM1, 135 um by 0.13 um
     - 0.93 mV
     - +1, -1
     - 67.59, 67.45
     - 38.00, 38.05
     - 0.94, 0.95
     - -13.63, -13.68
   * - XMI, 80 um by 0.13 um
     - 1.21 mV
     - +1, -1
     - 67.46, 67.59
     - 38.07, 37.97
     - 0.95, 0.94
     - -13.69, -13.62
   * - XRL, 2 um by 5.1 um
     - 0.54%
     - +1, -1
     - 67.53, 67.51
     - 38.03, 38.02
     - 0.95, 0.95
     - -13.65, -13.66
   * - XMP, PMOS load, 46 um by 0.13 um
     - 0.90 mV
     - +1, -1
     - 67.52, 67.52
     - 38.02, 38.02
     - 0.95, 0.95
     - -13.66, -13.66
   * - XSL, RL's switch, 40 um by 0.13 um
     - 0.97 mV
     - +1, -1
     - 67.52, 67.52
     - 38.02, 38.02
     - 0.95, 0.95
     - -13.66, -13.66

A positive shift raises the magnitude of the threshold, lengthens the device or raises the
resistance. The servo holds d at vbr and so absorbs any error in the load's current, which is why
the PMOS load, RL and its switch barely show. Its own input devices move d by their offset, at
0.24 ps per sigma.

Ranking
-------

The delay moves by about the same amount in both directions for every device at one sigma, so half
the span of each pair is taken as that device's share, and the shares are added as variances. Their
sum is 7.2 ps (0.106 of the mean), against the 7.1 ps of the 29 samples without sample 4, so the
list covers the spread.

.. list-table::
   :header-rows: 1

   * - Rank
     - Contributor
     - Delay per sigma
     - Share of the variance
   * - 1
     - xna, threshold
     - 5.4 ps
     - 56%
   * - 2
     - XMR, threshold
     - 3.1 ps
     - 18%
   * - 3
     - xnb, threshold
     - 2.8 ps
     - 15%
   * - 4
     - xnb, xna and XMR, length
     - 1.2, 1.0 and 1.0 ps
     - 6%
   * - 5
     - xpb, XMS and xpa, threshold
     - 0.9, 0.6 and 0.5 ps
     - 3%
   * - 6
     - every other device
     - 0.4 ps or less
     - 1%

Every leading contributor sets the tank's sink current Is. XMR does so alone, and the loop devices
(xna, xnb, xpa, xpb and xrs) move every current that the bias block gives. The loop's 1 um device
takes the largest draw of any device in the cell, at 10.8 mV, and its own L draw is not averaged.
The core's own devices (M1, R1, Mi, the load and RL) contribute less than 1% together, because they
are wide and their draws average over the fingers.

The delay is not linear in the loop's error. Further runs of xna alone read 83.0 ps and 0.46 dB at
-2 sigma, 97.8 ps, 57.4%, 2.12 dB and -18.3 dB at -3 sigma, and 56.9 ps with 1.58 dB at +3 sigma.
XMR at -3 sigma reads 79.0 ps and 0.07 dB. A low Is pushes the cell toward peaking, where delay,
deviation, ripple and lost gain all grow together, which is the signature of sample 4. A high Is
shortens the delay and raises the ripple more slowly.

What a fix must do
------------------

At tt the ripple stays within 1.5 dB for a 1 GHz delay from about 59 to about 90 ps (samples 12
and 14 read 1.51 dB at 58.9 ps, and the single runs above bracket the upper edge). The nominal
67.5 ps lies 8.6 ps above the lower edge, so a fix must bring the delay's sigma to about 3.4 ps (2.5
sigma to the edge) or move the nominal toward 74 ps, the middle of the window. Either way the
sink current's error has to fall by about half. The constant-gm loop gives most of it, and XMR
the next share.

A size change was tried on a copy of the bias block and is not in the cell. The loop (xna, xnb,
xpa and xpb) was built from four copies of each device in parallel, and xrs widened from 1 to
4.025 um, so that the loop's node voltages and the output currents stay as they were while each
draw averages over four devices. The loop then takes 0.23 mA more at tt.

.. list-table:: Four-fold loop, ac bench, extracted core
   :header-rows: 1

   * - Corner
     - Delay at 1 GHz (ps)
     - Deviation (%)
     - Ripple (dB)
     - Lowest gain (dB)
   * - tt, cell as it stands
     - 67.52
     - 38.02
     - 0.95
     - -13.66
   * - tt, four-fold loop
     - 67.69
     - 38.12
     - 0.93
     - -13.68
   * - slow_cold, cell as it stands
     - 82.33
     - 48.74
     - 0.25
     - -15.21
   * - slow_cold, four-fold loop
     - 82.60
     - 48.92
     - 0.22
     - -15.24

With the four-fold loop, one sigma of xna moves the delay by 2.7 ps, xnb by 1.4 ps and xpb by
0.5 ps, and xna at -3 sigma reads 78.8 ps and 0.07 dB in place of 97.8 ps and 2.12 dB. Summed as
above, the estimate of the delay's sigma falls from 7.2 to 4.6 ps, and XMR becomes the largest
single share. That is short of 3.4 ps, and XMR lies in the drawn core, so the rest belongs to the
next core attempt: a larger mirror diode at a lower ratio, or a nominal moved toward the middle of
the window. The four-fold loop has not been run on the mismatch samples, nor on the wake-up,
start-up or power-down benches, whose start-up kick and sleep clamps now drive four times the gate
area on vp and vn.

After the coupling
------------------

Every run above used the ideal 1 nF between the cell and the next cell. The benches now join the
cells through 14.7 pF of MIM, and with it the same fixed seeds give at most 1.44 dB of ripple over
the 10 samples (tt sample 6), so the row is met, and a sigma over mean of 0.138 for the 1 GHz delay
over the 30 samples (signoff run of the cell, extracted core). Note that the kit draws mismatch for
every cap_cmim too, so the four MIM instances shift the draws that the same seeds give every other
device. The new samples are therefore other samples, not the old ones with a new coupling, and the
pass does not show that the coupling narrowed the spread. vb's offset from its replica, a DC figure
that the coupling cannot move, now spans -17.1 to +22.0 mV against -20.8 to +13.2 mV, which shows the
redraw. The ranking of the contributors was not repeated with the MIM.
