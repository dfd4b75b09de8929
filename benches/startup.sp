*------------------------------------------------------------------------------
* startup.sp - settling of VREF after a 10 us supply ramp
*------------------------------------------------------------------------------
* row        startup (settle_us), and startup_mismatch over the samples
* ramp       VDD from 0 to the corner's supply in t_ramp; the run goes on
*            t_run past it (R3)
* t = 0      the DC solution with VDD at 0 V, so every node starts at 0 V
*            (no uic: ngspice would take the operating-point hints as the
*            t = 0 state)
* settle_us  time from the end of the ramp after which VREF stays within
*            1 % of its settled value (the mean of the last 10 us)
* end state  VREF within 50 mV of the trim target, core current within 10 %
*            of its .op value, start-up currents under 10 nA; a run that
*            ends outside it prints the run length, 150, as settle_us, so a
*            reference that never starts fails the row
* Why 10 %: 150 us after the ramp a started core runs at its .op current
* within 0.12 % (all 27 supply and temperature runs of the three corners,
* first cut); a core that has not started sits three decades below it.
.include $ROOT/cells/vref.spice
.include $ROOT/benches/tester.inc
.include $ROOT/benches/hints.inc
.csparam trim_target = {trim_target}
.param code={code_nominal} t_ramp=10u t_run=150u
.csparam t_ramp = {t_ramp}
.csparam t_end = {t_ramp+t_run}
.csparam t_avg = {t_ramp+t_run-10u}
* supply: flat at VDD for the reference .op (ramp 0), ramped from 0 V (ramp 1)
* Workaround: the DC value serves the .op; with the PWL alone, a transient
* fallback of the .op stopped on NaN at -20 C.
.param ramp=0
VDD VDD 0 DC {vdd*(1-ramp)} PWL(0 {vdd*(1-ramp)} {t_ramp} {vdd})
* trim bits: blank fuses give the nominal code (R7); the logic runs from VDD,
* so a high bit follows the ramp
Et0 t0 0 VDD 0 {floor(code/1)-2*floor(code/2)}
Et1 t1 0 VDD 0 {floor(code/2)-2*floor(code/4)}
Et2 t2 0 VDD 0 {floor(code/4)-2*floor(code/8)}
Et3 t3 0 VDD 0 {floor(code/8)-2*floor(code/16)}
Et4 t4 0 VDD 0 {floor(code/16)-2*floor(code/32)}
* mux off: rst_n, low during the ramp, clears the test port; pin parked
xd VDD 0 VREF TP t0 t1 t2 t3 t4 0 0 0 0 0 vref
CTP TP 0 {c_tester}
.control
save v(VREF) v(xd.pg) v(xd.ng) v(xd.vbe) v(xd.xsu.k) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)
* reference .op: core current of the working state
op
let vr_op = v(VREF)
let ic_op = i(v.xd.vcore)
set vr_op = "$&vr_op"
set ic_op = "$&ic_op"
* the ramp from the DC solution at VDD = 0, steps of at most 0.5 us
alterparam ramp=1
reset
tran 0.1u $&t_end 0 0.5u
* the start: every node at 0 V
let v_start = max(max(abs(v(VREF)[0]), abs(v(xd.pg)[0])), max(max(abs(v(xd.ng)[0]), abs(v(xd.vbe)[0])), abs(v(xd.xsu.k)[0])))
echo "start_v = $&v_start"
meas tran vr_fin avg v(VREF) from=$&t_avg to=$&t_end
meas tran vr_end find v(VREF) at=$&t_end
meas tran ic_end find i(v.xd.vcore) at=$&t_end
meas tran isu_end find i(v.xd.vsu) at=$&t_end
meas tran isp_end find i(v.xd.vsp) at=$&t_end
* the waveform for the datasheet's plot, in the run's folder
wrdata startup.csv v(VREF)
* the last sample outside the 1 % band, then the first sample after it
let vr = v(VREF)
let tt = time
let out = abs(vr - vr_fin) gt 0.01*vr_fin
let t_out = vecmax(out*tt)
let later = tt gt t_out
let t_in = vecmin(later*tt + (1 - later)*1)
let settle = (t_in - t_ramp)*1e6
if settle < 0
  let settle = 0
end
let vr_op = $vr_op
let ic_op = $ic_op
let ic_dev = abs(ic_end - ic_op)/abs(ic_op)
let vr_err = abs(vr_end - trim_target)
* end state (R3), against a reference .op in the working state
if v_start < 1e-3 & vr_op > 0.5 & vr_op < 0.7 & ic_op >= 0.3e-6 & vr_err <= 0.05 & ic_end >= 0.3e-6 & ic_dev <= 0.1 & abs(isu_end) < 10e-9 & abs(isp_end) < 10e-9
  if t_out < t_end - 0.1u
    echo "vref_settled_v = $&vr_fin"
    let ic_dev_pct = ic_dev*100
    echo "icore_dev_pct = $&ic_dev_pct"
    echo "settle_us = $&settle"
  else
    echo "startup: VREF is still outside 1 % of its last 10 us mean at the end of the run"
    echo "settle_us = 150"
  end
else
  echo "startup: not in the working state at the end: VREF $&vr_end V (.op $&vr_op V), core $&ic_end A (.op $&ic_op A), start-up $&isu_end A and $&isp_end A"
  echo "settle_us = 150"
end
.endc
.end
