Sibtau first wake-up after a power-up asleep

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells.inc
.include sequencer.inc
.param vdd=1.2

* supply ramps from zero in 100 ns with pd high
vsupply vdd 0 pwl(0 0 100n {vdd})
* -20 dBm at 1 GHz from 900 ns, so that the sleep before it takes long steps
vemf emf 0 sin(0 63.2m 1G 900n)
.include chain.inc

* cell under test, first of a line, so term is tied to in
xdut in in out iref bias_en bank_en b0 b1 b2 out_en vb_ok vdd 0 sibtau

* sequencer pins through 100 ohm with 50 ps edges
* rst_n is held until 50 ns after the ramp, and pd, high with the supply, falls 900 ns after it.
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rclk clk_source clk 100
vreset reset_source 0 pwl(0 0 150n 0 150.05n {vdd})
rreset reset_source rst_n 100
vpd pd_source 0 pwl(0 0 100n {vdd} 1u {vdd} 1.00005u 0)
rpd pd_source pd 100
vcode2 c2 0 {vdd}
vcode1 c1 0 0
vcode0 c0 0 0
xsequencer clk rst_n pd c0 c1 c2 vb_ok bias_en bank_en b0 b1 b2 out_en ready vdd 0 sibtau_seq_cosim

* settled reference, a second chain held awake from the start
vsupply_ref vdd_ref 0 {vdd}
vemf_ref emf_ref 0 sin(0 63.2m 1G 900n)
rsource_ref emf_ref src_ref 50
cinput_ref src_ref in_ref 1n
iref_ref irefr_d 0 20u
xiref_ref_diode irefr_d irefr_d vddr vddr sg13_lv_pmos w=4u l=1u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u
xiref_ref_out iref_ref irefr_d vdd_ref vdd_ref sg13_lv_pmos w=4u l=1u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u
xref in_ref in_ref out_ref iref_ref vdd_ref vdd_ref 0 0 vdd_ref vdd_ref ok_ref vdd_ref 0 sibtau
xcoutput_ref_a inl_ref out_ref cap_cmim w=70u l=70u
xcoutput_ref_b inl_ref out_ref cap_cmim w=70u l=70u
xirefl_ref_out irefl_ref irefl_d vddl vddl sg13_lv_pmos w=4u l=1u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u
xload_ref inl_ref terml_ref outl_ref irefl_ref vddl vddl 0 0 vddl vddl okl_ref vddl 0 sibtau

.save v(vdd) v(pd) v(out) v(in) v(bias_en) v(ready) v(out_ref) v(xdut.primeb)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Cap the step at 1 ns, as in the power-up run, and leave the tone to the step control (reltol
* 1e-4). The wake bench's 50 ps cap ran 40% longer here for the same settle time.
tran 10p 1.4u 0 1n

* time the end of the prime, which charges in and out after the ramp, at half the settled supply
* (the supply node ramps, so it is taken at its highest)
let halfvdd = vecmax(v(vdd))/2
meas tran primed when v(xdut.primeb)={halfvdd} rise=last
let primed_ns = primed*1e9
print primed_ns

wrdata wake.dat v(pd) v(out) v(in) v(bias_en) v(ready)
wrdata settled.dat v(out_ref)
.endc
.end
