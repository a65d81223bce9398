* Sibtau gain stage

.subckt sibtau_gain d out ig_ref vbr bias_en en primeb vdd vss

* enable inverter and buffer
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xbufp enf enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u
xbufn enf enb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u

* coupling from d, 3 pF, about 30 times the stage's input capacitance
* The bottom plate is on the gate side, so that its substrate capacitance stays off d.
xcc d g cap_cmim w=45u l=45u

* replica, two separate 1 um fingers at the stage's current density, 100 uA each
* Its footer is the replica's share of the stage's footer, so that the ratio holds, and opens
* in sleep so that the replica draws nothing while its gate is held.
xrep1 ig_ref ig_ref rf vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep2 ig_ref ig_ref rf vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrepft rf bias_en vss vss sg13_lv_nmos w=21.6u l=0.13u ng=6 as=3.13p ad=3.13p ps=25.6u pd=25.6u

* about 7 kohm, with Cc a high-pass at 7.5 MHz (rg*Cc about 21 ns)
xrg ig_ref g vss rppd w=0.5u l=13u b=0

* rg's bypass, closed while out_en is low
* The gate and the coupling capacitor then reach their bias with the replica before out_en, so
* that nothing recharges through rg*Cc after the output is enabled.
xbyn ig_ref enb g vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbyp ig_ref enf g vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* Hold the gate at vbr in sleep, within about 0.15 V of its awake bias. Discharged to ground,
* the gate pulled 2.4 pC through the coupling capacitor out of d at every entry, which the vb
* pin's weak sleeping follower then restored from vdd for microseconds.
xhold vbr bias_en ig_ref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* stage, 15 replica fingers, about 3.3 mA at tt
* Wider, it gains about 0.7 dB more and loads d with another 2 ps of delay at slow_hot.
xmg out g s vss sg13_lv_nmos w=30u l=0.13u ng=8 ad=4.35p as=5.44p pd=37.4u ps=46.8u

* footer, about 2 ohm on, which costs about 0.3 dB of gain
* It holds the stage off until out_en, so that out stays at the keeper's level while the gate
* is preset.
xft s enf vss vss sg13_lv_nmos w=324u l=0.13u ng=81 as=47.0p ad=47.0p ps=404.6u pd=404.6u

* drain resistor, about 150 ohm, kept narrow for its capacitance on out
xrd top out vss rppd w=10u l=5u b=0
* RD's switch, about 30 ohm on, at 0.2 um so that it leaks little at 105 C
xrdsw top enb vdd vdd sg13_lv_pmos w=80u l=0.2u ng=20 ad=11.6p as=12.18p pd=96.1u ps=100.9u

* keeper
* Asleep, it holds out near 0.6 V, close to its awake level, so that the 14.7 pF to the next
* cell moves little charge when the stage switches on. With fast devices at 105 C its weak pull-up
* loses to the leakage of the stage and its footer, and out falls well below its awake level
* (0.37 V at fast_hot at the pd bench's sleeping operating point).
xk1 vdd vbr out vss sg13_lv_nmos w=0.3u l=8u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
xk2 out out keep vss sg13_lv_nmos w=0.3u l=8u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
xk3 keep keep vss vss sg13_lv_nmos w=0.3u l=8u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u

* out precharge while the bias block primes the pins after a power-up
* The keeper alone would take microseconds to lift the 14.7 pF to the next cell from 0 V. The
* follower's gate is grounded outside the prime, so that awake out sees no channel. A follower
* switched at its drain loaded out with its channel and cost 0.2 dB of gain at 4 GHz.
xpcgp pcg primeb vbr vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpcgn pcg primeb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xpc vdd pcg out vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; long, for the keeper's lower threshold

.ends sibtau_gain
