*------------------------------------------------------------------------------
* sim.sp - bench: the whole macro at one corner
*------------------------------------------------------------------------------
* run by       make sim CORNER=typ TEMP=27
* supply       average IDD late in a transient, as supply_current reads it
* nodes        from the operating point after it
* trim         nominal code (blank fuses), test mode off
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
CTP TP 0 10p
.control
save i(VDD) v(VREF) v(xd.x) v(xd.mid) v(xd.vbe) v(xd.pg) v(xd.ng) v(xd.pb2) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)
tran 0.5u 50u
meas tran idd_tr avg i(VDD) from=40u to=50u
let idd_ua = -idd_tr*1e6
set idd_s = "$&idd_ua"
op
let vref_v = v(VREF)
let v3_mv = (v(VREF) - v(xd.x))*1e3
let x_v = v(xd.x)
let mid_v = v(xd.mid)
let vbe_v = v(xd.vbe)
let pg_v = v(xd.pg)
let ng_v = v(xd.ng)
let pb2_v = v(xd.pb2)
let icore_ua = i(v.xd.vcore)*1e6
let isu_na = i(v.xd.vsu)*1e9
let isp_na = i(v.xd.vsp)*1e9
* working state (R4): VREF 0.5..0.7 V, core current >= 0.3 uA, start-up under 10 nA
* (in let, < and > redirect: gt, lt, ge are ngspice's comparison operators)
let okop = (vref_v gt 0.5) & (vref_v lt 0.7) & (icore_ua ge 0.3) & (abs(isu_na) lt 10) & (abs(isp_na) lt 10)
if okop
  echo "vref_v = $&vref_v"
  echo "v3_mv = $&v3_mv"
  echo "x_v = $&x_v"
  echo "mid_v = $&mid_v"
  echo "vbe_v = $&vbe_v"
  echo "pg_v = $&pg_v"
  echo "ng_v = $&ng_v"
  echo "pb2_v = $&pb2_v"
  echo "icore_ua = $&icore_ua"
  echo "idd_ua = $idd_s"
else
  echo "sim: operating point not in the working state: VREF $&vref_v V, core $&icore_ua uA, start-up $&isu_na nA and $&isp_na nA; no figures"
end
.endc
.end
