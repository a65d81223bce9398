Sibtau power-down supply current

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells.inc
.param vdd=1.2

vsupply vdd 0 {vdd}
vemf emf 0 dc 0
.include chain.inc
.include sequencer_gates.inc

* cell under test, first of a line, so term is tied to in
xdut in in out iref bias_en bank_en b0 b1 b2 out_en vb_ok vdd 0 sibtau

* sequencer netlist on the measured supply, clocked at the pin through 100 ohm
* The entry run wakes the cell from reset and raises pd at 300 ns. The settled run starts
* asleep, and its clock runs only during the reset.
.param awake=1
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rclk clk_source clk 100
vreset reset_source 0 pwl(0 0 2n 0 2.05n {vdd})
rreset reset_source rst_n 100
vpd pd_source 0 pwl(0 {vdd*(1-awake)} 300n {vdd*(1-awake)} 300.05n {vdd})
rpd pd_source pd 100
vcode2 c2 0 {vdd}
vcode1 c1 0 0
vcode0 c0 0 0
xsequencer clk rst_n pd c0 c1 c2 vb_ok seq_bias_en seq_bank_en seq_b0 seq_b1 seq_b2 seq_out_en seq_ready vdd 0
+ sibtau_seq_gates

* kit buffers onto the pins, as in the co-simulated sequencer
xbuf_bias bias_en seq_bias_en vdd 0 sg13g2_buf_2
xbuf_bank bank_en seq_bank_en vdd 0 sg13g2_buf_2
xbuf_out out_en seq_out_en vdd 0 sg13g2_buf_2
xbuf_b0 b0 seq_b0 vdd 0 sg13g2_buf_2
xbuf_b1 b1 seq_b1 vdd 0 sg13g2_buf_2
xbuf_b2 b2 seq_b2 vdd 0 sg13g2_buf_2
xbuf_ready ready seq_ready vdd 0 sg13g2_buf_2
cready ready 0 20f

.control
set num_threads=1

* enter sleep from a cell that the sequencer has woken
tran 100p 700n 0 1n
meas tran wake_ready when v(ready)={vdd/2} rise=1
let wake_ready_ns = wake_ready*1e9
print wake_ready_ns
meas tran idd_entry avg i(vsupply) from=600n to=700n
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
