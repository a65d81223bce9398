* Sibtau delay cell

.subckt sibtau in term out iref bias_en bank_en b0 b1 b2 out_en vdd vss
xinput in term vb vss sibtau_input
xbias iref bias_en vb vbr vbi is_ref if_ref isv_ref vdd vss sibtau_bias
xcore in d vpg gi is_ref bias_en vdd vss sibtau_core
xbank gi vbi b0 b1 b2 bank_en vdd vss sibtau_rpbank
xservo d vbr vpg isv_ref bias_en vdd vss sibtau_servo
xfollower d out if_ref vbr out_en vdd vss sibtau_follower
.ends sibtau
