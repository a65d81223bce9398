Sibtau core and Rp bank AC bench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/sibtau_core.spice
.include ../spice/sibtau_rpbank.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vbias=0.95

* supplies and references
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vb vb 0 {vbias}
vbi vbi 0 {vbias}
vpg vpg 0 0.5
iref 0 is_ref 100u

* source, coupling capacitor and termination
vsrc src 0 dc 0 ac 2
rsrc src s1 50
cin s1 in 1n
rterm in vb 50

* control pins through standard-cell buffers
ven en_src 0 {vdd}
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 {vdd}
xbuf_en en en_src vlogic 0 sg13g2_buf_2
xbuf_b0 b0 b0_src vlogic 0 sg13g2_buf_2
xbuf_b1 b1 b1_src vlogic 0 sg13g2_buf_2
xbuf_b2 b2 b2_src vlogic 0 sg13g2_buf_2

* device under test, follower gate on d
xcore in d vpg gi is_ref en vdd 0 sibtau_core
xbank gi vbi b0 b1 b2 en vdd 0 sibtau_rpbank
cload d 0 40f

.control
set num_threads=1
let codes=vector(8)
let delays=vector(8)

* sweep every code and end on code 4, which the figures report
foreach code 0 1 2 3 5 6 7 4
  let bit0=$code % 2
  let bit1=floor($code/2) % 2
  let bit2=floor($code/4) % 2
  alter vb0 dc = bit0*1.2
  alter vb1 dc = bit1*1.2
  alter vb2 dc = bit2*1.2

  * find vpg that holds d at vb
  let lo=0
  let hi=1.1
  repeat 16
    let mid=(lo+hi)/2
    alter vpg dc = mid
    op
    if v(d) > v(vb)
      let lo=mid
    else
      let hi=mid
    end
  end
  alter vpg dc = mid
  op
  let vpg_v=mid
  let d_err_mv=1000*(v(d)-v(vb))
  let idd_ma=-1000*i(vdd)
  if $code = 4
    echo "vpg_v = $&vpg_v"
    echo "d_err_mv = $&d_err_mv"
    echo "idd_ma = $&idd_ma"
  end

  * group delay of v(d)/v(in)
  ac dec 200 1e8 1e10
  let h=v(d)/v(in)
  let gd=-deriv(unwrap(cph(h)))/(2*pi)
  let gdb=db(h)
  meas ac d1 find gd at=1e9
  meas ac dlo min gd from=0.5e9 to=4e9
  meas ac dhi max gd from=0.5e9 to=4e9
  meas ac gmax max gdb from=0.5e9 to=4e9
  meas ac gmin min gdb from=0.5e9 to=4e9
  let delay_ps=d1*1e12
  echo "code $code: delay_ps = $&delay_ps"
  let delays[$code]=delay_ps
end

* report code 4, the last run
let delay_1g_ps=d1*1e12
let delay_dev_pct=100*max(dhi-d1, d1-dlo)/d1
let gain_flat_db=gmax-gmin
let gain_min_db=gmin
let delay_code0_ps=delays[0]
let delay_code4_ps=delays[4]
let delay_code7_ps=delays[7]
let delay_ratio=delays[7]/delays[0]
echo "delay_1g_ps = $&delay_1g_ps"
echo "delay_dev_pct = $&delay_dev_pct"
echo "gain_flat_db = $&gain_flat_db"
echo "gain_min_db = $&gain_min_db"
echo "delay_code0_ps = $&delay_code0_ps"
echo "delay_code7_ps = $&delay_code7_ps"
echo "delay_ratio = $&delay_ratio"
.endc
.end
