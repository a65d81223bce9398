Sibtau start-up from a supply ramp

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells.inc
.include sequencer.inc
.param vdd=1.2

* supply ramps from zero in 100 ns
vsupply vdd 0 pwl(0 0 100n {vdd})
vemf emf 0 sin(0 63.2m 1G)
.include chain.inc

* cell under test, first of a line, so term is tied to in
xdut in in out iref bias_en bank_en b0 b1 b2 out_en vb_ok vdd 0 sibtau

* sequencer pins through 100 ohm with 50 ps edges, reset held until 150 ns, pd low
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rclk clk_source clk 100
vreset reset_source 0 pwl(0 0 150n 0 150.05n {vdd})
rreset reset_source rst_n 100
vpd pd 0 0
vcode2 c2 0 {vdd}
vcode1 c1 0 0
vcode0 c0 0 0
xsequencer clk rst_n pd c0 c1 c2 vb_ok bias_en bank_en b0 b1 b2 out_en ready vdd 0 sibtau_seq_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 1.1u 0 50p
wrdata tone.dat v(in) v(out)
.endc
.end
