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

* cell under test, first of a line, so term is tied to in
xdut in in out iref bias_en bank_en b0 b1 b2 out_en vb_ok vdd 0 sibtau

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* check that the servo holds d on vb
op
let d_offset_mv = 1000*(v(xdut.d)-v(xdut.vb))
print d_offset_mv

* delay from M1's gate to its drain at every code, ending on code 4 for the main figures
foreach code 0 1 2 3 5 6 7 4
  alterparam code = $code
  reset
  ac dec 100 0.1G 10G
  let h = v(xdut.d)/v(in)
  set file = code{$code}.dat
  wrdata $file h
end
wrdata ac.dat h
.endc
.end
