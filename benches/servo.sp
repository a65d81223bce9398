Sibtau drain servo loop gain

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells.inc
.param vdd=1.2

vsupply vdd 0 {vdd}
vemf emf 0 dc 0
.include chain.inc
.include static.inc

* cell under test, wired as the top cell but with the servo's sense input brought out
xinput in in vb 0 sibtau_input
xbias iref bias_en vb vbr vbi is_ref isv_ref ig_ref vb_ok primeb vdd 0 sibtau_bias
xcore in d vpg is_ref bank_en vbi b0 b1 b2 bank_en vdd 0 sibtau_core
xservo sense vbr vpg isv_ref bias_en vdd 0 sibtau_servo
xpreset vpg is_ref out_en vdd 0 sibtau_preset
xgain d out ig_ref vbr bias_en out_en primeb vdd 0 sibtau_gain

* break the loop at the servo's gate input, closed at DC and open above a few mHz
lbreak d sense 1G
cinject probe sense 1
vprobe probe 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 10G
let t = -v(d)/v(sense)
wrdata loop.dat t
.endc
.end
