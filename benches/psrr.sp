*------------------------------------------------------------------------------
* psrr.sp - bench: supply rejection at 100 Hz
*------------------------------------------------------------------------------
* row          psrr (psrr_db), and psrr_mismatch over the samples
* reading      -20 log10 |vref/vdd| at 100 Hz, AC 1 on the supply
* trim         nominal code, test mode off
* figure       only in the working state
.include $ROOT/cells/vref.spice
.include $ROOT/benches/tester.inc
.include $ROOT/benches/hints.inc
.param code={code_nominal}
VDD VDD 0 DC {vdd} AC 1
* trim bits at the nominal code; the logic runs from VDD, so a high bit
* carries the ripple (output-stage review, OS4)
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
* working state (R4) at the operating point the AC analysis linearises about
if vr_op > 0.5 & vr_op < 0.7 & ic_op >= 0.3e-6 & isu_op < 10e-9 & isp_op < 10e-9
  ac dec 10 1 1meg
  * the curve for the datasheet's plot, in the run's folder
  wrdata psrr.csv vdb(VREF)
  meas ac vdb_100 find vdb(VREF) at=100
  meas ac vdb_10k find vdb(VREF) at=10k
  let psrr = -vdb_100
  let psrr_10k = -vdb_10k
  echo "psrr_10k_db = $&psrr_10k"
  echo "psrr_db = $&psrr"
else
  echo "psrr: not in the working state: VREF $&vr_op V, core $&ic_op A, start-up $&isu_op A and $&isp_op A; no figure"
end
.endc
.end
