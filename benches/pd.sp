Sibtau power-down supply current

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells.inc
.param vdd=1.2

vsupply vdd 0 {vdd}
vemf emf 0 dc 0
.include chain.inc

* cell under test, first of a line, so term is tied to in
xdut in in out iref bias_en bank_en b0 b1 b2 out_en vdd 0 sibtau

* enables fall together at the entry time, as the sequencer drops them on pd
.param awake=1
vbias_en bias_en_a 0 pwl(0 {vdd*awake} 100n {vdd*awake} 100.05n 0)
vbank_en bank_en_a 0 pwl(0 {vdd*awake} 100n {vdd*awake} 100.05n 0)
vout_en out_en_a 0 pwl(0 {vdd*awake} 100n {vdd*awake} 100.05n 0)
vcode0 b0_a 0 0
vcode1 b1_a 0 0
vcode2 b2_a 0 {vdd}
xbuf_bias bias_en bias_en_a vdd 0 sg13g2_buf_2
xbuf_bank bank_en bank_en_a vdd 0 sg13g2_buf_2
xbuf_out out_en out_en_a vdd 0 sg13g2_buf_2
xbuf_b0 b0 b0_a vdd 0 sg13g2_buf_2
xbuf_b1 b1 b1_a vdd 0 sg13g2_buf_2
xbuf_b2 b2 b2_a vdd 0 sg13g2_buf_2

.control
set num_threads=1

* enter sleep from an active cell
tran 100p 500n 0 1n
meas tran idd_entry avg i(vsupply) from=400n to=500n
let idd_entry_ua = -idd_entry*1e6
print idd_entry_ua
let idd_ua = idd_entry_ua
print idd_ua

* start from the settled sleeping state, with every coupling capacitor at its sleeping level
alterparam awake = 0
reset
tran 100p 200n 0 1n
meas tran idd_settled avg i(vsupply) from=100n to=200n
let idd_settled_ua = -idd_settled*1e6
print idd_settled_ua
let idd_ua = idd_settled_ua
print idd_ua
.endc
.end
