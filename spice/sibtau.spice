* Sibtau delay cell

.subckt sibtau in term out iref bias_en bank_en b0 b1 b2 out_en vb_ok vdd vss
xinput in term vb vss sibtau_input
xbias iref bias_en vb vbr vbi is_ref isv_ref ig_ref vb_ok primeb vdd vss sibtau_bias
* Start the core's sink and RL with the bank. Started with the bias, M1 carried the
* whole sink current while Mi was still off, a state that the load never sees awake.
xcore in d vpg is_ref bank_en vbi b0 b1 b2 bank_en vdd vss sibtau_core
xservo d vbr vpg isv_ref bias_en vdd vss sibtau_servo
xpreset vpg is_ref out_en vdd vss sibtau_preset
xgain d out ig_ref vbr bias_en out_en primeb vdd vss sibtau_gain
.ends sibtau
