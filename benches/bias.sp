Sibtau bias block

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/sibtau_bias.spice
.include ../spice/sibtau_input.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

* supplies, measured vdd apart from the bench's own
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* iref from a PMOS current source on the measured vdd
iset irgate 0 20u
xirdiode irgate irgate vbench vbench sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=1.16p ps=6.87u pd=6.87u
xirsource iref irgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=1.16p ps=6.87u pd=6.87u

* enable through a kit buffer, low from 3 us
ven en_a 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
xbuf en en_a vbench 0 sg13g2_buf_2

* device under test and the input network that loads vb
xbias iref en vb vbr vbi is_ref isv_ref ig_ref vb_ok primeb vdd 0 sibtau_bias
xinput in term vb 0 sibtau_input
ccouple in src 1n
rsource src 0 50

* 2 mA pulled from the pin for 200 ns in a second run, to hold the pull-up on and vb_ok low
.param dip=0
idip in 0 pulse(0 {dip} 0.5u 1n 1n 200n 10u)

* receivers, diode-connected as in the core, gain stage and servo
vis is_ref is_load 0
* is_ref feeds the core's diode of six 3 um fingers at about 600 uA
xisload is_load is_load 0 0 sg13_lv_nmos w=18u l=0.13u ng=6 as=2.61p ad=3.48p ps=21.5u pd=28.6u
visv isv_ref isv_load 0
xisvload isv_load isv_load 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.44p ad=0.44p ps=3.87u pd=3.87u
vig ig_ref ig_load 0
xigload ig_load ig_load 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u

.control
set num_threads=1

* gm*R of the constant-gm loop, which sets gm1*R1 in the core
op
let loop_gm_r = @n.xbias.xna.nsg13_lv_nmos[gm]*v(xbias.rs)/@n.xbias.xnb.nsg13_lv_nmos[ids]
echo "loop_gm_r = $&loop_gm_r"

save vb vbr vbi vb_ok i(vsupply) i(vis) i(visv) i(vig)

* run awake, then asleep for 5 us
echo bias: transient awake to 3 us then asleep to 8 us
tran 2n 8u 0 10n
meas tran vb_awake avg v(vb) from=2.5u to=3u
meas tran vbr_awake avg v(vbr) from=2.5u to=3u
meas tran vbi_awake avg v(vbi) from=2.5u to=3u
meas tran is_awake avg i(vis) from=2.5u to=3u
meas tran isv_awake avg i(visv) from=2.5u to=3u
meas tran ig_awake avg i(vig) from=2.5u to=3u
meas tran idd_awake avg i(vsupply) from=2.5u to=3u
meas tran idd_asleep avg i(vsupply) from=7u to=8u
meas tran vb_asleep avg v(vb) from=7u to=8u
meas tran vb_ok_awake avg v(vb_ok) from=2.5u to=3u
meas tran vb_ok_asleep avg v(vb_ok) from=7u to=8u

* report
echo bias: results
let is_ref_ua = is_awake*1e6
let isv_ref_ua = isv_awake*1e6
let ig_ref_ua = ig_awake*1e6
let idd_active_ua = -idd_awake*1e6
let idd_sleep_ua = -idd_asleep*1e6
echo "vb_v = $&vb_awake"
echo "vbr_v = $&vbr_awake"
echo "vbi_v = $&vbi_awake"
echo "is_ref_ua = $&is_ref_ua"
echo "isv_ref_ua = $&isv_ref_ua"
echo "ig_ref_ua = $&ig_ref_ua"
echo "idd_active_ua = $&idd_active_ua"
echo "idd_sleep_ua = $&idd_sleep_ua"
echo "vb_sleep_v = $&vb_asleep"
echo "vb_ok_awake_v = $&vb_ok_awake"
echo "vb_ok_asleep_v = $&vb_ok_asleep"

* pull the pin down while awake
echo bias: transient with the pin pulled down
alterparam dip = 2m
reset
tran 2n 1u 0 10n
meas tran vb_ok_before avg v(vb_ok) from=0.4u to=0.5u
meas tran vb_ok_dip min v(vb_ok) from=0.55u to=0.7u
echo "vb_ok_before_v = $&vb_ok_before"
echo "vb_ok_dip_v = $&vb_ok_dip"
.endc
.end
