*------------------------------------------------------------------------------
* line.sp - bench: VREF over the supply range
*------------------------------------------------------------------------------
* row          line (ls_mv_per_v), and line_mismatch over the samples
* reading      (max - min of VREF over 1.08..1.32 V) / 0.24 V
* trim         nominal code, test mode off
* figure       only in the working state over the whole sweep
*              (VREF 0.5..0.7 V, core >= 0.3 uA, start-up < 10 nA)
* sweeps       from the corner's supply, where the hints hold, up to 1.32 V
*              and down to 1.08 V, 10 mV steps; each sweep's first point is
*              its op, by the same steps from the same hints, so Newton's or
*              the transient fallback's (spice.init; Design condition 13)
* Hazard: one sweep from 1.08 V up, begun at the fallback's solution, drifted
* 4 mV off the solution by 1.32 V in one mismatch sample of an earlier design
* (21.7 mV/V); twice the fallback's length gives the same figures in every
* sample that takes it now (failure notes, section 3.4).
.include $ROOT/cells/vref.spice
.include $ROOT/benches/tester.inc
.include $ROOT/benches/hints.inc
.param code={code_nominal}
.csparam vdd_c = {vdd}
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
* ---- Sweeps --------------------------------------------------------------------
* each sweep leaves its extremes in variables, since its vectors stay in its plot
set n_sw = 0
if vdd_c < 1.3199
  dc VDD $&vdd_c 1.32 0.01
  let n = length(v(VREF))
  let x = v(VREF)[n - 1]
  set v_hi = "$&x"
  let x = vecmin(v(VREF))
  set vr_min = "$&x"
  let x = vecmax(v(VREF))
  set vr_max = "$&x"
  let x = vecmin(i(v.xd.vcore))
  set ic_min = "$&x"
  let x = vecmax(abs(i(v.xd.vsu)) + abs(i(v.xd.vsp)))
  set isx_max = "$&x"
  let x = v(VREF)[0]
  set v_lo = "$&x"
  set n_sw = 1
end
if vdd_c > 1.0801
  dc VDD $&vdd_c 1.08 -0.01
  let n = length(v(VREF))
  let x = v(VREF)[n - 1]
  set v_lo = "$&x"
  if $n_sw = 0
    let x = v(VREF)[0]
    set v_hi = "$&x"
    let x = vecmin(v(VREF))
    set vr_min = "$&x"
    let x = vecmax(v(VREF))
    set vr_max = "$&x"
    let x = vecmin(i(v.xd.vcore))
    set ic_min = "$&x"
    let x = vecmax(abs(i(v.xd.vsu)) + abs(i(v.xd.vsp)))
    set isx_max = "$&x"
  else
    let x = vecmin(v(VREF))
    if $&x < $vr_min
      set vr_min = "$&x"
    end
    let x = vecmax(v(VREF))
    if $&x > $vr_max
      set vr_max = "$&x"
    end
    let x = vecmin(i(v.xd.vcore))
    if $&x < $ic_min
      set ic_min = "$&x"
    end
    let x = vecmax(abs(i(v.xd.vsu)) + abs(i(v.xd.vsp)))
    if $&x > $isx_max
      set isx_max = "$&x"
    end
  end
end
* ---- Figure --------------------------------------------------------------------
let ls = ($vr_max - $vr_min)/0.24*1e3
if $vr_min > 0.5 & $vr_max < 0.7 & $ic_min >= 0.3e-6 & $isx_max < 10e-9
  echo "vref_1v08_v = $v_lo"
  echo "vref_1v32_v = $v_hi"
  echo "ls_mv_per_v = $&ls"
else
  echo "line: not in the working state over the sweep: VREF $vr_min to $vr_max V, core current down to $ic_min A, start-up up to $isx_max A; no figure"
end
.endc
.end
