Sibtau sequencer co-simulation bench

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include sequencer.inc
.options method=gear reltol=1e-4

* supply
vdd vdd 0 {vdd}

* 100 MHz clock
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk clk_src clk 100

* reset, then asleep until 300 ns, code 4, code 6 at 600 ns, asleep again at 800 ns
vrst rst_src 0 pwl(0 0 20n 0 20.05n {vdd})
rrst rst_src rst_n 100
vpd pd_src 0 pwl(0 {vdd} 300.3n {vdd} 300.35n 0 800.3n 0 800.35n {vdd})
rpd pd_src pd 100
vc0 c0_src 0 0
rc0 c0_src c0 100
vc1 c1_src 0 pwl(0 0 600.3n 0 600.35n {vdd})
rc1 c1_src c1 100
vc2 c2_src 0 {vdd}
rc2 c2_src c2 100
vvb_ok vb_ok_src 0 {vdd}
rvb_ok vb_ok_src vb_ok 100

* pin loads
cbias bias_en 0 20f
cbank bank_en 0 20f
cb0 b0 0 20f
cb1 b1 0 20f
cb2 b2 0 20f
cout out_en 0 20f
cready ready 0 20f

XSEQ clk rst_n pd c0 c1 c2 vb_ok bias_en bank_en b0 b1 b2 out_en ready vdd 0 sibtau_seq_cosim

.control
set num_threads=1

* Cap the step at 50 ps, because the run otherwise stops with a timestep
* too small on the supply branch near 127 ns.
tran 20p 1u 0 50p

* wake-up times after pd falls
meas tran t_pd when v(pd)={vdd/2} fall=1
meas tran t_bias when v(bias_en)={vdd/2} rise=1
meas tran t_bank when v(bank_en)={vdd/2} rise=1
meas tran t_out when v(out_en)={vdd/2} rise=1
meas tran t_ready when v(ready)={vdd/2} rise=1
let bias_en_ns = (t_bias - t_pd)*1e9
let bank_en_ns = (t_bank - t_pd)*1e9
let out_en_ns = (t_out - t_pd)*1e9
let ready_ns = (t_ready - t_pd)*1e9
echo "bias_en_ns = $&bias_en_ns"
echo "bank_en_ns = $&bank_en_ns"
echo "out_en_ns = $&out_en_ns"
echo "ready_ns = $&ready_ns"

* bank code before and after the change
meas tran vdd_v find v(vdd) at=500n
meas tran b0_wake find v(b0) at=500n
meas tran b1_wake find v(b1) at=500n
meas tran b2_wake find v(b2) at=500n
meas tran b0_after find v(b0) at=700n
meas tran b1_after find v(b1) at=700n
meas tran b2_after find v(b2) at=700n
let bank_wake = 4*(b2_wake gt vdd_v/2) + 2*(b1_wake gt vdd_v/2) + (b0_wake gt vdd_v/2)
let bank_after = 4*(b2_after gt vdd_v/2) + 2*(b1_after gt vdd_v/2) + (b0_after gt vdd_v/2)
meas tran t_code when v(b1)={vdd/2} rise=1
let code_ns = (t_code - 600.3n)*1e9
echo "bank_wake = $&bank_wake"
echo "bank_after = $&bank_after"
echo "code_ns = $&code_ns"

* entry time after pd rises
meas tran t_pd_rise when v(pd)={vdd/2} rise=1
meas tran t_out_fall when v(out_en)={vdd/2} fall=1
meas tran t_bias_fall when v(bias_en)={vdd/2} fall=1
let out_off_ns = (t_out_fall - t_pd_rise)*1e9
let bias_off_ns = (t_bias_fall - t_pd_rise)*1e9
echo "out_off_ns = $&out_off_ns"
echo "bias_off_ns = $&bias_off_ns"
.endc
.end
