* Sibtau load preset

.subckt sibtau_preset vpg is_ref out_en vdd vss

* hold inverter, high until out_en
xholdp hold out_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xholdn hold out_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* replica diode on vpg, eight of XMP's 23 fingers
* The load carries 0.41 to 0.42 of the sink's current at every corner, so this replica on a
* copy of the sink's mirror brings vpg to its operating level as the sink comes up, and the
* servo is left with a trim of a few mV until out_en opens the replica.
* The copy below gives it 4/28 of the sink's current, which is the load's current density
* on this width. About 210 uA at slow_cold slews xcomp's 2 pF in a few ns, and vpg lands
* within 25 mV of its servoed level at every corner.
xrepsw ps out_en vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=4.64p ad=4.64p ps=41.2u pd=41.2u
xrep vpg vpg ps vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=2.9p ad=2.9p ps=22.9u pd=22.9u

* copy of the sink's mirror, four of XMR's 3 um fingers
xcopy vpg is_ref cs vss sg13_lv_nmos w=12u l=0.13u ng=4 as=1.74p ad=1.74p ps=15.5u pd=15.5u
xcopysw cs hold vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.32p ad=2.32p ps=20.6u pd=20.6u

.ends sibtau_preset
