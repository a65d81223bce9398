* Sibtau output follower

.subckt sibtau_follower d out if_ref vbr en vdd vss

* enable inverter
XMIP enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMIN enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMBP enf enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u
XMBN enf enb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u

* drain switch, about 15 ohm on, long enough to leak under 0.3 uA at fast_hot
XMSW drain enb vdd vdd sg13_lv_pmos w=160u l=0.2u ng=40 as=24.36p ad=24.36p ps=180.2u pd=180.2u

* follower, about 25 mS at 3.4 mA, narrow to keep its input capacitance off d
XMF drain d out vss sg13_lv_nmos w=64u l=0.13u ng=16 ad=9.28p as=10.44p pd=68.6u ps=77.2u

* sink mirror, 1:41 for about 3.4 mA
* XMDF copies one footer finger under the diode so that the ratio holds.
XMD if_ref if_ref dfoot vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDF dfoot vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* XMPASS sets how fast the sink gate and its 3 pF reach if_ref after out_en. At 1 um it passed
* under 4 uA near the gate's 0.58 V at slow_cold and missed the wake-up. At 5 um and more the
* output settles onto vb's slow drift after a supply ramp and the start-up tone misses.
XMPASS if_ref en gate vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.87p ad=0.87p ps=6.87u pd=6.87u
XMPD gate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMS out gate foot vss sg13_lv_nmos w=164u l=0.3u ng=41 ad=24.36p as=24.36p pd=180.2u ps=180.2u

* Open a footer under the sink in sleep. The sink alone leaks about 3 uA at
* fast_hot, which the keeper would have to supply from vdd.
XMFT foot enf vss vss sg13_lv_nmos w=184u l=0.13u ng=46 ad=26.68p as=27.84p pd=197.3u ps=205.9u

* Hold the sink gate down at RF with 3 pF, because the sink's Cgd otherwise
* turns it into a few mS of load. A larger value slows the wake-up from 100 uA.
XCDEC gate vss cap_cmim w=45u l=45u

* Keep the keeper weak. It runs in weak inversion and draws about ten times as much
* at fast_hot as at tt. out sits about 50 mV lower awake than asleep at fast_hot, so after
* entry the keeper recharges the 14.7 pF to the next cell with its whole drive; at a quarter of
* these lengths it drew 1.3 uA there 400 ns after entry.
XMK1 vdd vbr keep vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
XMK2 keep keep out vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
XMK3 out out vss vss sg13_lv_nmos w=0.4u l=4u ng=1 as=0.12p ad=0.12p ps=1.38u pd=1.38u

.ends
