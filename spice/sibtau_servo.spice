* Sibtau load servo

.subckt sibtau_servo d vbr vpg isv_ref en vdd vss

* enable inverter, two off devices in sleep
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xinvn1 enb en inv_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xinvn2 inv_s en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u

* reference current
xref isv_ref isv_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u

* cascode bias, 10 uA per branch
xcpsink vcp isv_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u
xcpdiode vcp vcp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u   ; 4x the density of xoutd
xcnsource vcn vcp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u
xcndiode vcn vcn vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u   ; keeps xmirror and xsink saturated

* input isolation
* The resistor keeps the pair's gate capacitance off d at RF, where it would add delay.
xrsense d dsense vss rppd w=0.5u l=18u b=0   ; 10 kohm

* split tails, 20 uA each
xtail1 t1 isv_ref vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
xtail2 t2 isv_ref vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u

* input pair, degenerated between the tails
* The resistor carries no DC, so it lowers gm without taking headroom and
* keeps the slew current high for the size of the compensation cap.
xinr a1 vbr t1 vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.87p ad=0.87p ps=6.87u pd=6.87u
xind a2 dsense t2 vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.87p ad=0.87p ps=6.87u pd=6.87u
xdeg t1 t2 vss rppd w=0.5u l=37u b=0   ; 20 kohm

* loads, cascoded like the outputs so that every PMOS mirror sees the same Vds
xloadr pr1 a1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.74p ad=1.74p ps=13.7u pd=13.7u
xcasloadr a1 vcp pr1 vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.74p ad=1.74p ps=13.7u pd=13.7u
xloadd pr2 a2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.74p ad=1.74p ps=13.7u pd=13.7u
xcasloadd a2 vcp pr2 vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.74p ad=1.74p ps=13.7u pd=13.7u

* cascoded output mirrors, gain 2
xoutd pd2 a2 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=2.9p ad=2.9p ps=22.9u pd=22.9u
xcasd vpg vcp pd2 vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=2.9p ad=2.9p ps=22.9u pd=22.9u
xoutr pd1 a1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=2.9p ad=2.9p ps=22.9u pd=22.9u
xcasr m1 vcp pd1 vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=2.9p ad=2.9p ps=22.9u pd=22.9u
xcasm m1 vcn nd1 vss sg13_lv_nmos w=16u l=1u ng=8 as=2.9p ad=2.9p ps=22.9u pd=22.9u
xmirror nd1 m1 vss vss sg13_lv_nmos w=3u l=2u ng=1 as=1.3p ad=1.3p ps=9.87u pd=9.87u   ; Vgs near the usual vpg
xcasn vpg vcn nd2 vss sg13_lv_nmos w=16u l=1u ng=8 as=2.9p ad=2.9p ps=22.9u pd=22.9u
xsink nd2 m1 vss vss sg13_lv_nmos w=3u l=2u ng=1 as=1.3p ad=1.3p ps=9.87u pd=9.87u

* dominant pole, vpg held to vdd at RF
xcomp vpg vdd cap_cmim w=36u l=36u   ; 2 pF

* sleep clamps
xvpgoff vpg en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
xa1off a1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xa2off a2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xvcpoff vcp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xrefoff isv_ref enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xvcnoff vcn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xm1off m1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u

.ends sibtau_servo
