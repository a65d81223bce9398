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

.subckt sibtau_bias iref en vb vbr vbi is_ref isv_ref ig_ref vb_ok primeb vdd vss

* enable inverter for the current outputs, two off devices in sleep
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xinvn1 enb en inv_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u
xinvn2 inv_s en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u

* pin charge detector
* After a power-up asleep, vb and the board's capacitor on in sit near 0 V, because the sleeping
* follower sources a fraction of a microamp, while vref follows the supply. The detector then sets
* the prime, which runs the bias block without its current outputs until the pull-up lets go, so
* that the pin is charged before the first wake-up. It compares vb with vref, which the solver's
* gmin stepping pulls down with vb, and its pull-up is strong enough that detb never floats. A
* threshold to ground, or a pull-up 20 um long, left the sleeping operating point to ngspice's
* transient fallback.
xdetp detb vss vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u   ; about 1 uA, only while vb is low
xdetn detb vref vb vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; on while vb is more than about 0.45 V below vref
xlowp low detb vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xlown low detb vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u

* prime hold, set while vb is low, cleared once the pull-up has let go
* primeb is pulled low while vb is low, pulled high while vb is high and the level detector's
* sense node is low, which it is whenever the pull-up carries no current or the block does not
* run, and held by its capacitor in between. A cross-coupled latch in its place gave the sleeping
* operating point a second, half-set solution, and the solver reached the true one only through its
* transient fallback.
xsetn primeb low vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xclearp1 lp low vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xclearp2 primeb sense lp vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xcprime primeb vss cap_cmim w=8u l=8u   ; about 0.1 pF, holds the prime for microseconds against leakage at 105 C
xprimep prime primeb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xprimen prime primeb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u

* run enable, from bias_en or the prime, two off devices in sleep
xrunp1 rp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrunp2 runb prime rp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrunn1 runb en rn1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrunn2 rn1 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrunn3 runb prime rn2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrunn4 rn2 prime vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrunip run runb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrunin1 run runb ri vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrunin2 ri runb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* iref input
xirsw iref run ir vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
xirdiode ir ir vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; long, so that the follower tails copy it closely
xirdis ir runb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.37u pd=2.37u

* start-up steering pair
* The iref copy pulls vp down while vn is low and moves to vdd once the loop runs,
* so the loop carries no start-up current in operation.
* The pair is wide because at slow_cold ir sits near 0.46 V, below the threshold of a
* 2 um device, and a narrow kick left the loop off for 80 ns after bias_en.
* The tail is four copies of ir, because the loop's gates on vp carry about 1 pF. One copy
* started the loop 115 ns after bias_en at slow_cold, four start it after 50 ns.
xsttail st ir vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; 20 uA each from 20 uA of iref
xsttail1 st ir vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsttail2 st ir vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsttail3 st ir vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xstkick vp ir st vss sg13_lv_nmos w=64u l=0.13u ng=32 as=9.28p ad=9.28p ps=82.4u pd=82.4u
xstrun vdd vn st vss sg13_lv_nmos w=64u l=0.13u ng=32 as=9.28p ad=9.28p ps=82.4u pd=82.4u

* constant-gm loop, six slices
* Each slice is its own instance. The kit scales a threshold draw with the instance's area, so six
* slices of three fingers average the threshold as well as 18 single fingers would, and the length
* draws average over six. A single 1 um device moved the tank current by several percent. With 18 single-finger slices the sleeping operating point at slow_cold no longer
* converged and ngspice's transient fallback left vb near 0 V.
xna vn vn vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.58p ad=0.29p ps=4.58u pd=2.29u   ; M1 length, about 40 uA/um
xna1 vn vn vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.58p ad=0.29p ps=4.58u pd=2.29u
xna2 vn vn vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.58p ad=0.29p ps=4.58u pd=2.29u
xna3 vn vn vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.58p ad=0.29p ps=4.58u pd=2.29u
xna4 vn vn vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.58p ad=0.29p ps=4.58u pd=2.29u
xna5 vn vn vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.58p ad=0.29p ps=4.58u pd=2.29u
xnb vp vn rs vss sg13_lv_nmos w=12u l=0.13u ng=12 as=2.03p ad=1.74p ps=16.0u pd=14.0u   ; K = 4
xnb1 vp vn rs vss sg13_lv_nmos w=12u l=0.13u ng=12 as=2.03p ad=1.74p ps=16.0u pd=14.0u
xnb2 vp vn rs vss sg13_lv_nmos w=12u l=0.13u ng=12 as=2.03p ad=1.74p ps=16.0u pd=14.0u
xnb3 vp vn rs vss sg13_lv_nmos w=12u l=0.13u ng=12 as=2.03p ad=1.74p ps=16.0u pd=14.0u
xnb4 vp vn rs vss sg13_lv_nmos w=12u l=0.13u ng=12 as=2.03p ad=1.74p ps=16.0u pd=14.0u
xnb5 vp vn rs vss sg13_lv_nmos w=12u l=0.13u ng=12 as=2.03p ad=1.74p ps=16.0u pd=14.0u
xrs rs vss vss rppd w=18u l=9.58u b=0   ; 144 ohm, sets gm of the xna slices near 1/rs
xpb vp vp vdd vdd sg13_lv_pmos w=18u l=0.5u ng=18 as=3.72p ad=3.42p ps=27.4u pd=24.8u   ; 10 uA per 1 um finger
xpb1 vp vp vdd vdd sg13_lv_pmos w=18u l=0.5u ng=18 as=3.72p ad=3.42p ps=27.4u pd=24.8u
xpb2 vp vp vdd vdd sg13_lv_pmos w=18u l=0.5u ng=18 as=3.72p ad=3.42p ps=27.4u pd=24.8u
xpb3 vp vp vdd vdd sg13_lv_pmos w=18u l=0.5u ng=18 as=3.72p ad=3.42p ps=27.4u pd=24.8u
xpa vn vp vdd vdd sg13_lv_pmos w=18u l=0.5u ng=18 as=3.72p ad=3.42p ps=27.4u pd=24.8u
xpa1 vn vp vdd vdd sg13_lv_pmos w=18u l=0.5u ng=18 as=3.72p ad=3.42p ps=27.4u pd=24.8u
xpa2 vn vp vdd vdd sg13_lv_pmos w=18u l=0.5u ng=18 as=3.72p ad=3.42p ps=27.4u pd=24.8u
xpa3 vn vp vdd vdd sg13_lv_pmos w=18u l=0.5u ng=18 as=3.72p ad=3.42p ps=27.4u pd=24.8u

* loop gate discharge
xvpoff vp run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u
xvnoff vn runb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u

* current outputs with series switches
xisout is_sw vp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=60 as=11.7p ad=11.4p ps=85.4u pd=82.8u   ; 600 uA into the core's six-finger diode
xissw is_ref enb is_sw vdd sg13_lv_pmos w=60u l=0.13u ng=30 as=12.0p ad=11.4p ps=76.0u pd=71.4u
xisvout isv_sw vp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u   ; 10 uA
xisvsw isv_ref enb isv_sw vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u
xigout ig_sw vp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=20 as=3.19p ad=3.19p ps=30.2u pd=30.2u   ; 200 uA into the gain stage's two replica fingers
xigsw ig_ref enb ig_sw vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=5.8p ad=5.8p ps=29.8u pd=29.8u

* always-on reference
xref vdd vref vss qr sibtau_bias_divider

* vref hold, split in the divider's own ratio
* The follower's tails pull its pair's sources down by about 0.25 V when the bias wakes, and
* the gate charge that this takes out of the 1 Mohm divider dipped vref by 100 mV for 300 ns.
* Split in the divider's ratio, the hold also follows a supply ramp from the start.
xcvrefu vref vdd cap_cmim w=32.4u l=32.4u   ; 1.6 pF
xcvrefd vref vss cap_cmim w=16.2u l=16.2u   ; 0.4 pF

* vb follower, a five-transistor amplifier with vb on its output side, 320 uA of tail
* The weak tail holds the pin asleep on a fraction of a microamp, and the switched tails take
* over awake.
xvbweak vbt qr vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xvbtail1 vbt ir vbts vss sg13_lv_nmos w=16u l=1u ng=4 as=2.32p ad=2.32p ps=20.6u pd=20.6u
xvbtail2 vbt ir vbts vss sg13_lv_nmos w=16u l=1u ng=4 as=2.32p ad=2.32p ps=20.6u pd=20.6u
xvbtail3 vbt ir vbts vss sg13_lv_nmos w=16u l=1u ng=4 as=2.32p ad=2.32p ps=20.6u pd=20.6u
xvbtail4 vbt ir vbts vss sg13_lv_nmos w=16u l=1u ng=4 as=2.32p ad=2.32p ps=20.6u pd=20.6u
* second off device under the switched tails, for leakage at 105 C
xvbtsw vbts run vss vss sg13_lv_nmos w=20u l=0.13u ng=5 as=2.9p ad=2.9p ps=25.8u pd=25.8u
xvbin va vref vbt vss sg13_lv_nmos w=16u l=0.5u ng=8 as=2.32p ad=2.32p ps=20.6u pd=20.6u   ; short, little load on vref
xvbout vb vb vbt vss sg13_lv_nmos w=16u l=0.5u ng=8 as=2.32p ad=2.32p ps=20.6u pd=20.6u
xvbla vad va vdd vdd sg13_lv_pmos w=256u l=2u ng=64 as=37.1p ad=37.1p ps=297u pd=297u
xrvbla vad va vss rppd w=2u l=10.6u b=0   ; 1.4 kohm, drops the diode's drain toward vb's level
xvblb vb va vdd vdd sg13_lv_pmos w=256u l=2u ng=64 as=37.1p ad=37.1p ps=297u pd=297u   ; wide, so that both halves stay saturated and the offset small at 320 uA

* vbr, the same follower at a quarter of the size and current, unloaded
* Its output sits at vb's own drain voltages, so the follower's systematic offset cancels
* between vb and vbr.
xrweak1 rt qr rw1 vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xrweak2 rw1 qr rw2 vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xrweak3 rw2 qr rw3 vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xrweak4 rw3 qr vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.065p ad=0.065p ps=1.32u pd=1.32u
xrtail rt ir vbts vss sg13_lv_nmos w=16u l=1u ng=4 as=2.32p ad=2.32p ps=20.6u pd=20.6u
xrin ra vref rt vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
xrout vbr vbr rt vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
xrla rad ra vdd vdd sg13_lv_pmos w=64u l=2u ng=16 as=9.28p ad=9.28p ps=74.3u pd=74.3u
xrrla rad ra vss rppd w=0.5u l=10.6u b=0   ; 5.6 kohm, as in vb's follower
xrlb vbr ra vdd vdd sg13_lv_pmos w=64u l=2u ng=16 as=9.28p ad=9.28p ps=74.3u pd=74.3u
xcvbr vbr vss cap_cmim w=58u l=58u   ; 5 pF, sets the replica's dominant pole

* pull-up comparator, trips about 20 mV below vbr
* Its output node is the loop's dominant pole, so near the trip point the pull-up regulates
* smoothly instead of firing pulses into the pin's capacitor.
xcptail1 ct ir vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcptail2 ct ir vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcpr1 c vbr ct vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
xcpr2 c vbr ct vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
xcpb1 ca vb ct vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u   ; two to one sets the trip point
xcpb2 ca vb ct vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
xcpb3 ca vb ct vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
xcpb4 ca vb ct vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
xcpla ca ca vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=2.32p ad=2.32p ps=18.6u pd=18.6u
xcplb c ca vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=2.32p ad=2.32p ps=18.6u pd=18.6u
xcoff c run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* pull-up for the supply ramp and large dips, two off devices asleep
* There is no matching pull-down. vb only ever has to be lifted, and a one-sided drive cannot
* limit-cycle against the follower.
xpullsw pu runb vdd vdd sg13_lv_pmos w=200u l=0.13u ng=50 as=29p ad=29p ps=258u pd=258u
xpull vb c pu vdd sg13_lv_pmos w=160u l=0.2u ng=40 as=27.8p ad=27.8p ps=206u pd=206u

* level detector, released with the pull-up
* One finger of the pull-up against a 2.5 uA sink reads the pull-up's own threshold at every
* corner, so vb_ok rises once the pull-up carries less than about 100 uA. After a dip vb is then
* about 25 to 30 mV under vbr. After a power-up asleep the pin starts near 0 V and the pull-up
* charges the board's capacitor for several hundred ns.
xsense sense c vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1 as=0.7p ad=0.7p ps=8.7u pd=8.7u   ; one finger of xpull
xsink sense ir vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 2.5 uA, an eighth of ir
xsenseoff sense runb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xokp1 okm sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xokp2 vb_ok enb okm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xokn1 vb_ok sense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xokn2 vb_ok enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vbi filter, 2 kohm and 8 pF
xrvbi vb vbi vss rppd w=1u l=7.6u b=0
xcvbi vbi vss cap_cmim w=73u l=73u

.ends sibtau_bias
