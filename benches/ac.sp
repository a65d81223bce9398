Sibtau small-signal delay and gain at code 4

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells.inc
.param vdd=1.2

vsupply vdd 0 {vdd}
vemf emf 0 dc 0 ac 1
.include chain.inc

* cell under test, first of a line, so term is tied to in
xdut in in out iref bias_en bank_en b0 b1 b2 out_en vb_ok vdd 0 sibtau
.include static.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* check that the servo's offset leaves vb on its replica
op
let vb_shift_mv = 1000*(v(xdut.vb)-v(xdut.vbr))
print vb_shift_mv

ac dec 100 0.1G 10G
let h = v(out)/v(in)
wrdata ac.dat h
.endc
.end
