*------------------------------------------------------------------------------
* noise.sp - bench: output noise from 0.1 to 10 Hz
*------------------------------------------------------------------------------
* row          noise (stretch): rms at VREF, 0.1..10 Hz, uV
* also         spectral density at 1 Hz (budget 9 uV/rtHz)
* trim         nominal code, test mode off
* figure       only in the working state
* also         the five largest devices at 1 Hz (post script noise_top.py)
* Hazard: the direct solver must stay the default; KLU breaks .noise.
.include $ROOT/cells/vref.spice
.include $ROOT/benches/tester.inc
.include $ROOT/benches/hints.inc
.param code={code_nominal}
* the noise input is the supply; its gain is not used
VDD VDD 0 DC {vdd} AC 1
* trim bits at the nominal code, from VDD as the logic drives them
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
* one checked op; the analysis below solves its own op by the same steps
* from the same hints in the same circuit, so it reaches the same state,
* Newton's or the transient fallback's (spice.init), as Design condition 13
* allows. Hazard: where Newton fails (slow_cold mismatch samples) the state
* is the fallback's, with the pin's 10 pF still near 0 V, a parked pin's
* state (Design condition 11); twice the fallback's length gave the same
* figures (failure notes, section 3.4).
op
let vr_op = v(VREF)
let ic_op = i(v.xd.vcore)
let isu_op = abs(i(v.xd.vsu))
let isp_op = abs(i(v.xd.vsp))
* working state (R4) at the operating point the noise analysis linearises about
if vr_op > 0.5 & vr_op < 0.7 & ic_op >= 0.3e-6 & isu_op < 10e-9 & isp_op < 10e-9
  * 20 points a decade from 0.1 Hz: point 20 is 1 Hz; each device's
  * density at every point (summary 1), for the post script
  * the noise plots hold only what is saved
  save all
  noise v(VREF) VDD dec 20 0.1 10 1
  * two plots: the spectrum, then the integral (current); their names count
  * every plot of the run, so the spectrum is reached as the previous one
  set pint = $curplot
  setplot previous
  let d1 = onoise_spectrum[20]*1e6
  echo "noise_1hz_uv_rthz = $&d1"
  set filetype = ascii
  write noise_spectrum.raw
  setplot $pint
  let vn = onoise_total*1e6
  echo "noise_uvrms = $&vn"
else
  echo "noise: not in the working state: VREF $&vr_op V, core $&ic_op A, start-up $&isu_op A and $&isp_op A; no figure"
end
.endc
.end
