*------------------------------------------------------------------------------
* states.sp - recovery of the core from held false states
*------------------------------------------------------------------------------
* row        states_recover (settle_us, the worst case)
* why        the dc solvers have met two other states of the core: VREF
*            0.72 V with the core at 17 to 21 uA, and VREF 0.24 V with the
*            start-up on (output-stage review, OS5); a state the circuit
*            stays in would be a latch
* cases      ng and pg, the core's two bias nets, held by clamps at each
*            point of a grid around and beyond both states, the supply at
*            the corner's; the clamps let go at t_hold, and the run goes on
*            t_run past it
* settle_us  time from the release after which VREF stays within 1 % of its
*            settled value (the mean of the last 10 us); a run that ends
*            outside the working state (as the startup bench judges it)
*            prints the run length, so a latch fails the row
* Each case's t = 0 is the DC solution with the clamps on: the clamps are
* current sources of 1 mS that vanish at t_hold, so no uic is needed. The
* windows are sample means (steps of at most 0.5 us), not measures.
.include $ROOT/cells/vref.spice
.include $ROOT/benches/tester.inc
.include $ROOT/benches/hints.inc
.csparam trim_target = {trim_target}
.param code={code_nominal} t_hold=1u t_run=150u
.csparam t_hold = {t_hold}
.csparam t_end = {t_hold+t_run}
.csparam t_avg = {t_hold+t_run-10u}
.param ng0=0.28 pgd0=0.61 gclamp=0
VDD VDD 0 {vdd}
* trim bits at the nominal code, from VDD as the logic drives them
Et0 t0 0 VDD 0 {floor(code/1)-2*floor(code/2)}
Et1 t1 0 VDD 0 {floor(code/2)-2*floor(code/4)}
Et2 t2 0 VDD 0 {floor(code/4)-2*floor(code/8)}
Et3 t3 0 VDD 0 {floor(code/8)-2*floor(code/16)}
Et4 t4 0 VDD 0 {floor(code/16)-2*floor(code/32)}
xd VDD 0 VREF TP t0 t1 t2 t3 t4 0 0 0 0 0 vref
CTP TP 0 10p
* the clamps on ng and pg, released at t_hold
Bng 0 xd.ng I = {gclamp}*({ng0} - v(xd.ng))*u({t_hold} - time)
Bpg 0 xd.pg I = {gclamp}*({vdd-pgd0} - v(xd.pg))*u({t_hold} - time)

.control
save v(VREF) v(xd.ng) v(xd.pg) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)
* reference .op, clamps off
op
let vr_op = v(VREF)
let ic_op = i(v.xd.vcore)
set vr_op = "$&vr_op"
set ic_op = "$&ic_op"
* held states: (ng, pg below VDD) in V; the last two near the two states met
set ngs  = ( 0.00 0.00 0.60 0.60 0.45 0.05 )
set pgds = ( 0.00 0.90 0.00 0.90 0.80 0.05 )
set worst = 0
set allok = 1
foreach kk 1 2 3 4 5 6
  let kv   = $kk
  set ngv  = $ngs[$&kv]
  set pgdv = $pgds[$&kv]
  alterparam gclamp = 1m
  alterparam ng0 = $ngv
  alterparam pgd0 = $pgdv
  reset
  tran 0.1u $&t_end 0 0.5u
  * no meas: a measure's name used again keeps its old value if it fails
  let vr = v(VREF)
  let tt = time
  let n = length(tt)
  let win = tt ge t_avg
  let vr_fin = mean(vr*win)/mean(win)
  let vr_end = vr[n-1]
  let ic_end = i(v.xd.vcore)[n-1]
  let isu_end = i(v.xd.vsu)[n-1]
  let isp_end = i(v.xd.vsp)[n-1]
  let hw = tt le t_hold
  let vr_held = vecmax(hw*vr)
  let ic_held = vecmax(hw*abs(i(v.xd.vcore)))
  let out = abs(vr - vr_fin) gt 0.01*vr_fin
  let t_out = vecmax(out*tt)
  let later = tt gt t_out
  let t_in = vecmin(later*tt + (1 - later)*1)
  let settle = (t_in - t_hold)*1e6
  if settle < 0
    let settle = 0
  end
  let vr_ref = $vr_op
  let ic_ref = $ic_op
  let ic_dev = abs(ic_end - ic_ref)/abs(ic_ref)
  let vr_err = abs(vr_end - trim_target)
  let ic_held_ua = ic_held*1e6
  echo "states: ng $ngv V, pg VDD - $pgdv V: held VREF $&vr_held V, core $&ic_held_ua uA"
  if vr_ref > 0.5 & vr_ref < 0.7 & ic_ref >= 0.3e-6 & vr_err <= 0.05 & ic_end >= 0.3e-6 & ic_dev <= 0.1 & abs(isu_end) < 10e-9 & abs(isp_end) < 10e-9 & t_out < t_end - 0.1u
    echo "settle_{$kk}_us = $&settle"
  else
    echo "states: case $kk not in the working state at the end: VREF $&vr_end V, core $&ic_end A, start-up $&isu_end A and $&isp_end A"
    let settle = 150
    echo "settle_{$kk}_us = 150"
  end
  if settle > $worst
    set worst = "$&settle"
  end
end
echo "settle_us = $worst"
.endc
.end
