Sibtau input-referred noise at 1 GHz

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
* take the source resistor's noise out, as the figure is the cell's own
alter rsource noisy = 0
noise v(out) vemf lin 3 0.9G 1.1G
setplot noise1
let onoise_1g = onoise_spectrum[1]
ac lin 3 0.9G 1.1G
let gain = abs(v(out)/v(in))
let vn_in_nv = noise1.onoise_1g/gain[1]*1e9
print vn_in_nv
.endc
.end
