Sibtau follower block bench

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/sibtau_follower.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* core output as a 125 ohm source
vsrc src 0 dc 0.95 ac 1
rsrc src d 125

* reference copy
vvbr vbr 0 0.95

* reference current from a PMOS mirror
iset pbias 0 100u
XMPB pbias pbias vbench vbench sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMPO if_ref pbias vbench vbench sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* enable through a kit buffer, asleep from 100 ns
ven enable 0 pwl(0 {vdd} 100n {vdd} 100.05n 0)
XBEN en enable vbench 0 sg13g2_buf_2

* next cell input behind the coupling capacitor
ccouple out next 1n
rnext next nextdc 120
vnext nextdc 0 0.95
cnext next 0 50f

XDUT d out if_ref vbr en vdd 0 sibtau_follower

.control
set num_threads=1

* bias point
op
let out_v = v(out)
let idd_ma = -i(vdd)*1e3
echo "out_v = $&out_v"
echo "idd_ma = $&idd_ma"

* gain, pole and delay from d to out
ac dec 100 10meg 200g
let h = v(out)/v(d)
let hdb = db(h)
let gd = -real(deriv(cph(h)))/(2*pi)
meas ac fol_gain_db find hdb at=1g
meas ac hdb_ref find hdb at=100meg
let hdb_rel = hdb - hdb_ref
meas ac fol_pole_hz when hdb_rel=-3 fall=1
meas ac fol_delay_s find gd at=1g
let cin_f = imag((v(src)-v(d))/125/v(d))/(2*pi*frequency)
meas ac fol_cin_f find cin_f at=1g
let fol_pole_ghz = fol_pole_hz/1e9
let fol_delay_ps = fol_delay_s*1e12
let fol_cin_ff = fol_cin_f*1e15
echo "fol_gain_db = $&fol_gain_db"
echo "fol_pole_ghz = $&fol_pole_ghz"
echo "fol_delay_ps = $&fol_delay_ps"
echo "fol_cin_ff = $&fol_cin_ff"

* Shrink the coupling capacitor for the sleep run, because the keeper's
* 0.1 uA would need milliseconds to move 1 nF. At slow_cold it still takes
* about 10 us to settle.
alter ccouple 1p
tran 1n 20u
meas tran out_active avg v(out) from=60n to=95n
meas tran keep_v avg v(out) from=19.8u to=20u
meas tran idd_sleep avg i(vdd) from=19.8u to=20u
let keep_err_mv = (keep_v - out_active)*1e3
let idd_sleep_ua = -idd_sleep*1e6
echo "keep_v = $&keep_v"
echo "keep_err_mv = $&keep_err_mv"
echo "idd_sleep_ua = $&idd_sleep_ua"
.endc
.end
