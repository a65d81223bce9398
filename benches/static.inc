* Static control pins through the kit's buffers

.param code=4
vbias_en bias_en_a 0 {vdd}
vbank_en bank_en_a 0 {vdd}
vout_en out_en_a 0 {vdd}
vcode0 b0_a 0 {vdd*(code-2*floor(code/2))}
vcode1 b1_a 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 b2_a 0 {vdd*floor(code/4)}
xbuf_bias bias_en bias_en_a vdd 0 sg13g2_buf_2
xbuf_bank bank_en bank_en_a vdd 0 sg13g2_buf_2
xbuf_out out_en out_en_a vdd 0 sg13g2_buf_2
xbuf_b0 b0 b0_a vdd 0 sg13g2_buf_2
xbuf_b1 b1 b1_a vdd 0 sg13g2_buf_2
xbuf_b2 b2 b2_a vdd 0 sg13g2_buf_2
