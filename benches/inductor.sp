Sibtau active inductor tank bench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/sibtau_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vbias=0.95

* supplies and references
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vbi vbi 0 {vbias}
vpg vpg 0 0.56
iref 0 is_ref 100u

* M1 drives the tank from an ideal gate source with d held at vb
vin in 0 dc {vbias} ac 1
vd d 0 dc {vbias}

* control pins through standard-cell buffers, code 4
ven en_src 0 {vdd}
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 {vdd}
xbuf_en en en_src vlogic 0 sg13g2_buf_2
xbuf_b0 b0 b0_src vlogic 0 sg13g2_buf_2
xbuf_b1 b1 b1_src vlogic 0 sg13g2_buf_2
xbuf_b2 b2 b2_src vlogic 0 sg13g2_buf_2

xcore in d vpg is_ref en vbi b0 b1 b2 en vdd 0 sibtau_core

.control
set num_threads=1
op
let vt_v=v(xcore.t)
let vgs_m1=v(in)-v(xcore.t)
echo "vt_v = $&vt_v"
echo "vgs_m1_v = $&vgs_m1"

* The tank admittance is the AC current that M1 drives into t (gate plus drain) over v(t),
* so M1's own channel is excluded. Y is fitted exactly to G + jwC + 1/(Rs + jwL) at 1 and 4 GHz:
* G and C come from 4 GHz and Rs and L from 1 GHz, iterated until both agree.
ac lin 1 1e9 1e9
let ya=-(i(vin)+i(vd))/v(xcore.t)
let ya_re=real(ya)
let ya_im=imag(ya)
set ya_re="$&ya_re"
set ya_im="$&ya_im"
ac lin 1 4e9 4e9
let yb=-(i(vin)+i(vd))/v(xcore.t)
let ya=$ya_re+j($ya_im)
let wa=2*pi*1e9
let wb=2*pi*4e9
let gfit=real(yb)
let cfit=imag(yb)/wb
let iter=0
while iter < 60
  let zbranch=1/(ya-gfit-j(wa*cfit))
  let rfit=real(zbranch)
  let lfit=imag(zbranch)/wa
  let ybranch=1/(rfit+j(wb*lfit))
  let gfit=real(yb-ybranch)
  let cfit=imag(yb-ybranch)/wb
  let iter=iter+1
end
let l_nh=lfit*1e9
let rs_ohm=rfit
let g_loss_ms=gfit*1e3
let cp_ff=cfit*1e15
echo "l_nh = $&l_nh"
echo "rs_ohm = $&rs_ohm"
echo "g_loss_ms = $&g_loss_ms"
echo "cp_ff = $&cp_ff"
.endc
.end
