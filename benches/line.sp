*------------------------------------------------------------------------------
* line.sp - bench: VREF over the supply range
*------------------------------------------------------------------------------
* row          line (ls_mv_per_v), and line_mismatch over the samples
* reading      (max - min of VREF over 1.08..1.32 V) / 0.24 V
* trim         nominal code, test mode off
* figure       only in the working state over the whole sweep
*              (VREF 0.5..0.7 V, core >= 0.3 uA, start-up < 10 nA)
.include $ROOT/cells/vref.spice
.include $ROOT/benches/tester.inc
.include $ROOT/benches/hints.inc
.param code={code_nominal}
VDD VDD 0 {vdd}
* trim bits at the nominal code; the logic runs from VDD, so a high bit
* follows the sweep (output-stage review, OS4)
Et0 t0 0 VDD 0 {floor(code/1)-2*floor(code/2)}
Et1 t1 0 VDD 0 {floor(code/2)-2*floor(code/4)}
Et2 t2 0 VDD 0 {floor(code/4)-2*floor(code/8)}
Et3 t3 0 VDD 0 {floor(code/8)-2*floor(code/16)}
Et4 t4 0 VDD 0 {floor(code/16)-2*floor(code/32)}
* mux off (en1..en5 low), the tester pin unloaded and parked
xd VDD 0 VREF TP t0 t1 t2 t3 t4 0 0 0 0 0 vref
CTP TP 0 10p
.control
save v(VREF) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)
* 10 mV steps; the sweep starts from the operating point at 1.08 V
dc VDD 1.08 1.32 0.01
let vr = v(VREF)
let ic = i(v.xd.vcore)
let isu = abs(i(v.xd.vsu))
let isp = abs(i(v.xd.vsp))
let vr_min = vecmin(vr)
let vr_max = vecmax(vr)
let ic_min = vecmin(ic)
let isu_max = vecmax(isu)
let isp_max = vecmax(isp)
let ls = (vr_max - vr_min)/0.24*1e3
* working state (R4) at every point of the sweep, both ends included
if vr_min > 0.5 & vr_max < 0.7 & ic_min >= 0.3e-6 & isu_max < 10e-9 & isp_max < 10e-9
  let v_lo = vr[0]
  let v_hi = vr[24]
  echo "vref_1v08_v = $&v_lo"
  echo "vref_1v32_v = $&v_hi"
  echo "ls_mv_per_v = $&ls"
else
  echo "line: not in the working state over the sweep: VREF $&vr_min to $&vr_max V, core current down to $&ic_min A, start-up up to $&isu_max A and $&isp_max A; no figure"
end
.endc
.end
