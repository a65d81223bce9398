Sibtau delay core under the cell's own bias

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells.inc
.param vdd=1.2

vsupply vdd 0 {vdd}
vemf emf 0 dc 0 ac 1
.include chain.inc
.include static.inc

* blocks of the cell, wired as in the top cell
xinput in in vb 0 sibtau_input
xbias iref bias_en vb vbr vbi is_ref if_ref isv_ref vdd 0 sibtau_bias
xcore in d vpg is_ref bank_en vbi b0 b1 b2 bank_en vdd 0 sibtau_core
xservo d vbr vpg isv_ref bias_en vdd 0 sibtau_servo
xpreset vpg is_ref out_en vdd 0 sibtau_preset
xfollower d out if_ref vbr out_en vdd 0 sibtau_follower

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* check that the servo holds d on vb
op
let d_offset_mv = 1000*(v(d)-v(vb))
print d_offset_mv

* delay from M1's gate to its drain at every code
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  ac dec 100 0.1G 10G
  let h = v(d)/v(in)
  set file = code{$code}.dat
  wrdata $file h
end

* code 4 again for the main figures
alterparam code = 4
reset
ac dec 100 0.1G 10G
let h = v(d)/v(in)
wrdata ac.dat h
.endc
.end
