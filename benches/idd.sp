*------------------------------------------------------------------------------
* idd.sp - bench: supply current late in a transient
*------------------------------------------------------------------------------
* row          supply_current (idd_ua)
* reading      average IDD over 40..50 us, not from .op
* trim         nominal code, test mode off
* figure       only in the working state at the end of the run
.include $ROOT/cells/vref.spice
.include $ROOT/benches/tester.inc
.include $ROOT/benches/hints.inc
.param code={code_nominal}
VDD VDD 0 {vdd}
Et0 t0 0 VDD 0 {floor(code/1)-2*floor(code/2)}
Et1 t1 0 VDD 0 {floor(code/2)-2*floor(code/4)}
Et2 t2 0 VDD 0 {floor(code/4)-2*floor(code/8)}
Et3 t3 0 VDD 0 {floor(code/8)-2*floor(code/16)}
Et4 t4 0 VDD 0 {floor(code/16)-2*floor(code/32)}
xd VDD 0 VREF TP t0 t1 t2 t3 t4 0 0 0 0 0 vref
* the tester pin, unloaded and parked: the mux is off
CTP TP 0 10p
.control
save v(VREF) i(VDD) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)
tran 0.2u 100u
meas tran idd_avg avg i(VDD) from=80u to=100u
meas tran vref_end find v(VREF) at=100u
meas tran icore_end find i(v.xd.vcore) at=100u
meas tran isu_end find i(v.xd.vsu) at=100u
meas tran isp_end find i(v.xd.vsp) at=100u
let idd = -idd_avg*1e6
* working state (R4): VREF 0.5..0.7 V, core current >= 0.3 uA, start-up under 10 nA
if vref_end > 0.5 & vref_end < 0.7 & icore_end >= 0.3e-6 & abs(isu_end) < 10e-9 & abs(isp_end) < 10e-9
  echo "idd_ua = $&idd"
else
  echo "idd: not in the working state: VREF $&vref_end V, core $&icore_end A, start-up $&isu_end A and $&isp_end A; no figure"
end
.endc
.end
