Sibtau step response at every code

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells.inc
.param vdd=1.2

vsupply vdd 0 {vdd}
* 40 mV at the source is 20 mV at a matched input
vemf emf 0 pwl(0 0 1n 0 1.03n 40m)
.include chain.inc

* cell under test, first of a line, so term is tied to in
xdut in in out iref bias_en bank_en b0 b1 b2 out_en vb_ok vdd 0 sibtau
.include static.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  tran 2p 4n 0 4p
  set file = step{$code}.dat
  wrdata $file v(in) v(out)
end
.endc
.end
