Sibtau all-pass core and Rp bank AC bench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/sibtau_apcore.spice

.param vdd=1.2 vbias=0.95

* supplies, split so that the core's own current can be read
vdd vdd 0 {vdd}
vrep vrep 0 {vdd}
vb vb 0 {vbias}

* bias levels, found in the control block
vpl vpl 0 0.6
vis is_g 0 0.5
vservo vbi_src 0 {vbias}

* vbi as the servo leaves it, a high-impedance output on 20 pF of decoupling
rservo vbi_src vbi 10k
rdec vbi vbi_dec 3
cdec vbi_dec 0 20p

* source, coupling capacitor and termination
vsrc src 0 dc 0 ac 2
rsrc src s1 50
cin s1 in 1n
rterm in vb 50

* switch gates driven straight from the code levels, bias and bank enabled
vb0 g0 0 0
vb1 g1 0 0
vb2 g2 0 {vdd}
vgf gf 0 0
vsleep sleep 0 0

* core under test, follower gate on d
xcore in d vpl is_g vbi gf g0 g1 g2 sleep vdd 0 sibtau_apcore
cfollower d 0 50f

* Replica with its sink and inductor off and d held at vb, so that the source's current is the load's.
xrep vb drep vpl 0 0 vrep vrep vrep vrep vrep vrep 0 sibtau_apcore
vdrep drep 0 {vbias}

.control
set num_threads=1
set iload = 3e-3
set isink = 11e-3

* set the load current on the replica
op
let vsup = v(vdd)
set vsup = "$&vsup"
set lo = 0
set hi = $vsup
repeat 16
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vpl dc = $mid
  op
  let iprobe = i(vdrep)
  if iprobe > $iload
    set lo = $mid
  else
    set hi = $mid
  end
end
alter vpl dc = $mid

* set the sink current and hold d at vb, in four alternating passes
repeat 4
  set lo = 0.5
  set hi = $vsup
  repeat 16
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alter vservo dc = $mid
    op
    if v(d) > v(vb)
      set hi = $mid
    else
      set lo = $mid
    end
  end
  alter vservo dc = $mid
  set lo = 0.2
  set hi = $vsup
  repeat 16
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alter vis dc = $mid
    op
    let iprobe = -i(vdd)
    if iprobe > $isink
      set hi = $mid
    else
      set lo = $mid
    end
  end
  alter vis dc = $mid
end
set lo = 0.5
set hi = $vsup
repeat 16
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vservo dc = $mid
  op
  if v(d) > v(vb)
    set hi = $mid
  else
    set lo = $mid
  end
end
alter vservo dc = $mid

* operating point
op
let vbi_v = v(vbi)
let vpl_v = v(vpl)
let is_g_v = v(is_g)
let ip_ma = 1000*i(vdrep)
let idd_ma = -1000*i(vdd)
let d_err_mv = 1000*(v(d) - v(vb))
let r1_ua = 1e6*(v(vb) - v(in))/50
echo "vbi_v = $&vbi_v"
echo "vpl_v = $&vpl_v"
echo "is_g_v = $&is_g_v"
echo "ip_ma = $&ip_ma"
echo "d_err_mv = $&d_err_mv"
echo "r1_ua = $&r1_ua"
echo "idd_ma = $&idd_ma"

* group delay of v(d)/v(in) at every code, ending on code 4
foreach code 0 1 2 3 5 6 7 4
  let bit0 = $code % 2
  let bit1 = floor($code/2) % 2
  let bit2 = floor($code/4) % 2
  alter vb0 dc = bit0*$vsup
  alter vb1 dc = bit1*$vsup
  alter vb2 dc = bit2*$vsup
  ac dec 200 1e8 1e10
  let h = v(d)/v(in)
  let gd = -deriv(unwrap(cph(h)))/(2*pi)
  let gdb = db(h)
  meas ac d1 find gd at=1e9
  meas ac dlo min gd from=0.5e9 to=4e9
  meas ac dhi max gd from=0.5e9 to=4e9
  meas ac gmax max gdb from=0.5e9 to=4e9
  meas ac gmin min gdb from=0.5e9 to=4e9
  let delay_ps = d1*1e12
  set delay$code = "$&delay_ps"
  echo "code $code: delay_ps = $&delay_ps"
end

* figures at code 4
let delay_1g_ps = d1*1e12
let spread = vector(2)
let spread[0] = dhi - d1
let spread[1] = d1 - dlo
let delay_dev_pct = 100*vecmax(spread)/d1
let gain_flat_db = gmax - gmin
let gain_min_db = gmin
let delay_ratio = $delay7/$delay0
let steps = vector(7)
let steps[0] = $delay1 - $delay0
let steps[1] = $delay2 - $delay1
let steps[2] = $delay3 - $delay2
let steps[3] = $delay4 - $delay3
let steps[4] = $delay5 - $delay4
let steps[5] = $delay6 - $delay5
let steps[6] = $delay7 - $delay6
let step_min_ps = vecmin(steps)
echo "delay_1g_ps = $&delay_1g_ps"
echo "delay_dev_pct = $&delay_dev_pct"
echo "gain_flat_db = $&gain_flat_db"
echo "gain_min_db = $&gain_min_db"
echo "delay_code0_ps = $delay0"
echo "delay_code7_ps = $delay7"
echo "delay_ratio = $&delay_ratio"
echo "delay_step_min_ps = $&step_min_ps"
.endc
.end
