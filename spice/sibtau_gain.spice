* Sibtau gain stage
*
* A common-source device whose gate is AC-coupled from d drives the next cell. It takes the place
* of a source follower: a follower loses 4 to 5 dB into the next cell's input of about 95 ohm,
* while this stage gains 1 to 3.5 dB into it, for the same current and about 6 ps more delay at
* slow_hot. Its gate is biased from a replica through rg. While out_en is low, a switch shorts rg
* so that the gate and the coupling capacitor reach their awake bias before the output is
* enabled, and nothing recharges through the 20 ns of rg*Cc afterwards.

.subckt sibtau_gain d out ig_ref vbr en vdd vss

* enable inverter and buffer
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xbufp enf enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u
xbufn enf enb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u

* coupling from d, 3 pF, about 30 times the stage's input capacitance (0.2 dB of loss)
* The bottom plate is on the gate side, so that its substrate capacitance stays off d.
xcc d g cap_cmim w=45u l=45u

* replica, two separate 1 um fingers at the stage's current density, 100 uA each
* Two draws instead of one halve the variance of the stage's current.
xrep1 ig_ref ig_ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep2 ig_ref ig_ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* about 7 kohm, with Cc a high-pass at 7.5 MHz (rg*Cc about 21 ns)
xrg ig_ref g vss rppd w=0.5u l=13u b=0

* rg's bypass, closed while out_en is low
xbyn ig_ref enb g vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbyp ig_ref enf g vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* stage, 15 replica fingers, about 3.3 mA at tt
* Wider, it gains about 0.7 dB more and loads d with another 2 ps of delay at slow_hot.
xmg out g vss vss sg13_lv_nmos w=30u l=0.13u ng=8 ad=4.35p as=5.44p pd=37.4u ps=46.8u

* drain resistor, about 150 ohm, kept narrow for its capacitance on out
xrd top out vss rppd w=10u l=5u b=0
* RD's switch, about 30 ohm on, at 0.2 um so that it leaks little at 105 C
xrdsw top enb vdd vdd sg13_lv_pmos w=80u l=0.2u ng=20 ad=11.6p as=12.18p pd=96.1u ps=100.9u

* keeper
* Asleep, out sits a weak source follower's drop below vbr, near its awake level of about
* 0.5 to 0.6 V, so that the 14.7 pF to the next cell moves little charge when RD switches on.
xk1 vdd vbr out vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
xk2 out out vss vss sg13_lv_nmos w=0.4u l=4u ng=1 as=0.12p ad=0.12p ps=1.38u pd=1.38u

.ends sibtau_gain
