* Sibtau sequencer in co-simulation

.subckt sibtau_seq_cosim clk rst_n pd c0 c1 c2 vb_ok bias_en bank_en b0 b1 b2 out_en ready vdd vss

* sample the pins
AIN [clk rst_n pd c2 c1 c0 vb_ok] [dclk drst_n dpd dc2 dc1 dc0 dvb_ok] seq_sample
.model seq_sample adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* sequencer RTL under Icarus
ASEQ [dclk drst_n dpd dc2 dc1 dc0 dvb_ok] [dbias_en dbank_en db2 db1 db0 dout_en dready] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/sibtau_seq.vvp"]

* drive the buffer inputs
AOUT [dbias_en dbank_en db2 db1 db0 dout_en dready] [abias_en abank_en ab2 ab1 ab0 aout_en aready] seq_drive
.model seq_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* kit buffers onto the pins
XBBIAS bias_en abias_en vdd vss sg13g2_buf_2
XBBANK bank_en abank_en vdd vss sg13g2_buf_2
XBB0 b0 ab0 vdd vss sg13g2_buf_2
XBB1 b1 ab1 vdd vss sg13g2_buf_2
XBB2 b2 ab2 vdd vss sg13g2_buf_2
XBOUT out_en aout_en vdd vss sg13g2_buf_2
XBREADY ready aready vdd vss sg13g2_buf_2

.ends
