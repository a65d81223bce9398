Sibtau 1 GHz tone delay and power at code 4

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells.inc
.param vdd=1.2

vsupply vdd 0 {vdd}
* -20 dBm available from 50 ohm
vemf emf 0 sin(0 63.2m 1G)
.include chain.inc

* cell under test, first of a line, so term is tied to in
xdut in in out iref bias_en bank_en b0 b1 b2 out_en vb_ok vdd 0 sibtau
.include static.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 20n 0 4p
let supply_power = -i(vsupply)*v(vdd)
meas tran power_w avg supply_power from=10n to=20n
let power_mw = power_w*1e3
print power_mw
wrdata tone.dat v(in) v(out)
.endc
.end
