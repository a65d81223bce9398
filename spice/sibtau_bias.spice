* Sibtau bias generator

* Eight short NMOS devices in series with one gate
.subckt sibtau_bias_ladder top gate bot vss
xm1 top gate n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xm2 n1 gate n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xm3 n2 gate n3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xm4 n3 gate n4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xm5 n4 gate n5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xm6 n5 gate n6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xm7 n6 gate n7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xm8 n7 gate bot vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
.ends sibtau_bias_ladder

* Midpoint between vdd and a low-current replica of the gate-source voltage of M1
.subckt sibtau_bias_divider vdd out vss gate
xtop out vss vdd vdd sg13_lv_pmos w=0.15u l=12u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xbottom gate vss out vdd sg13_lv_pmos w=0.15u l=6u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
* 48 short devices in series behave like M1 at its current density, at about 0.25 uA
xl1 gate gate s1 vss sibtau_bias_ladder
xl2 s1 gate s2 vss sibtau_bias_ladder
xl3 s2 gate s3 vss sibtau_bias_ladder
xl4 s3 gate s4 vss sibtau_bias_ladder
xl5 s4 gate s5 vss sibtau_bias_ladder
xl6 s5 gate vss vss sibtau_bias_ladder
.ends sibtau_bias_divider

.subckt sibtau_bias iref en vb vbr vbi is_ref if_ref isv_ref vdd vss

* enable inverter, two off devices in sleep
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xinvn1 enb en inv_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xinvn2 inv_s en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u

* iref input
xirsw iref en ir vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
xirdiode ir ir vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.74p ps=13.7u pd=13.7u   ; 2.5 uA/um keeps ir well below vn
xirdis ir enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u

* start-up steering pair
* The iref copy pulls vp down while vn is low and moves to vdd once the loop runs,
* so the loop carries no start-up current in operation.
xsttail st ir vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u   ; 10 uA from 20 uA of iref
xstkick vp ir st vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.87u pd=6.87u
xstrun vdd vn st vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.87u pd=6.87u

* constant-gm loop
xna vn vn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u   ; M1 length, about 40 uA/um
xnb vp vn rs vss sg13_lv_nmos w=4u l=0.13u ng=4 as=0.87p ad=0.87p ps=7.74u pd=7.74u   ; K = 4
xrs rs vss vss rppd w=1u l=9.7u b=0   ; 2.6 kohm, sets gm of xna near 1/rs
xpb vp vp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 as=0.87p ad=0.87p ps=7.74u pd=7.74u   ; 10 uA per 1 um finger
xpa vn vp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 as=0.87p ad=0.87p ps=7.74u pd=7.74u

* loop gate discharge
xvpoff vp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u
xvnoff vn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u

* current outputs with series switches
xisout is_sw vp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=10 as=1.74p ad=1.74p ps=15.5u pd=15.5u   ; 100 uA
xissw is_ref enb is_sw vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.9p ad=2.9p ps=14.9u pd=14.9u
xifout if_sw vp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=10 as=1.74p ad=1.74p ps=15.5u pd=15.5u   ; 100 uA
xifsw if_ref enb if_sw vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.9p ad=2.9p ps=14.9u pd=14.9u
xisvout isv_sw vp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u   ; 10 uA
xisvsw isv_ref enb isv_sw vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u

* always-on references
xrefbr vdd vbr vss qr sibtau_bias_divider
xrefb vdd vb vss qb sibtau_bias_divider

* leakage copies of xpull and xpulldn on vbr
* At fast_hot the drivers leak tens of nA into the 500 kohm divider, so vbr carries the same
* leakage to keep vb and vbr together.
xpullcopy vbr vdd vdd vdd sg13_lv_pmos w=40u l=0.2u ng=10 as=6.96p ad=6.96p ps=51.5u pd=51.5u
xpulldncopy vbr vss vss vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.9p ad=2.9p ps=14.9u pd=14.9u

* pull-up comparator, trips about 45 mV below vbr
* Half of the vb side drops out while xpull is on, so the comparator releases near 25 mV
* below vbr and never rests in its linear region.
xuptail ut qr vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xupb1 ua vb ut vss sg13_lv_nmos w=1u l=1u ng=2 as=0.29p ad=0.29p ps=3.16u pd=3.16u   ; 4:1 in equal fingers sets the offset
xupb2 ua vb uh vss sg13_lv_nmos w=1u l=1u ng=2 as=0.29p ad=0.29p ps=3.16u pd=3.16u
xuphys uh ug ut vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u   ; 2:1 while pulling up
xupr up vbr ut vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xupla ua ua vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.13p ad=0.13p ps=1.77u pd=1.77u
xuplb up ua vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.13p ad=0.13p ps=1.77u pd=1.77u

* pull-up gate drive
* xpull mirrors a pulse current set by xupon, so each pulse from the slow comparator moves
* the 1 nF coupling capacitor by less than the dead band, and the drivers do not chatter.
xupinv ux up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.87u pd=6.87u   ; wide, up only falls to the tail node
xupsink ux qr vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u   ; carries current only while pulling up
xupoff ug ux vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u
xupon ug ux vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.65p ad=0.65p ps=4.87u pd=4.87u   ; sets the pulse current
xupdiode ug ug vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u
xpull vb ug vdd vdd sg13_lv_pmos w=40u l=0.2u ng=10 as=6.96p ad=6.96p ps=51.5u pd=51.5u   ; 2.7 mA at tt, long for leakage

* pull-down comparator, trips about 45 mV above vbr, releases near 25 mV
xdntail dt qr vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xdnb dn vb dt vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xdnr1 da vbr dt vss sg13_lv_nmos w=1u l=1u ng=2 as=0.29p ad=0.29p ps=3.16u pd=3.16u   ; 4:1 in equal fingers sets the offset
xdnr2 da vbr dh vss sg13_lv_nmos w=1u l=1u ng=2 as=0.29p ad=0.29p ps=3.16u pd=3.16u
xdnhys dh dxb dt vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u   ; 2:1 while pulling down
xdnla da da vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.13p ad=0.13p ps=1.77u pd=1.77u
xdnlb dn da vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.13p ad=0.13p ps=1.77u pd=1.77u

* pull-down gate drive, mirrored from a pulse current like the pull-up
xdninv dx dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.87u pd=6.87u   ; wide, dn only falls to the tail node
xdnsink dx qr vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u   ; carries current only while pulling down
xdnbufp dxb dx vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xdnbufn dxb dx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xdnon dg dxb vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.3p ad=1.3p ps=9.87u pd=9.87u   ; sets the pulse current
xdnoff dg dxb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u
xdndiode dg dg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xpulldn vb dg vss vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.9p ad=2.9p ps=14.9u pd=14.9u   ; 2 mA at tt

* vbi filter, 2 kohm and 8 pF
xrvbi vb vbi vss rppd w=1u l=7.6u b=0
xcvbi vbi vss cap_cmim w=73u l=73u

.ends sibtau_bias
