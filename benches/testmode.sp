*------------------------------------------------------------------------------
* testmode.sp - bench: VREF with the test mux on or parked
*------------------------------------------------------------------------------
* row          test_mode: shift_mv
* reference    .op, every source off, pin floating
* parked       .op, every source off, pin held at 0 V and at VDD: hold_gnd_mv, hold_vdd_mv
* switched     five sources x pin precharged to 0 V and VDD, from the off .op
* shift_mv     largest |VREF at t_wait after the switch - reference|
* recovery_us  worst time after the switch until VREF stays within 0.5 mV of the reference
* read_err_mv  largest |TP - selected node| at t_wait (what the tester reads)
* trim         nominal code
* Every figure needs the working state: VREF 0.5..0.7 V, core current >= 0.3 uA and start-up
* under 10 nA, at the reference, at each parked .op and at the start of each transient.
.include $ROOT/cells/vref.spice
.include $ROOT/benches/tester.inc
.include $ROOT/benches/hints.inc

* ---- parameters --------------------------------------------------------------------------
* sel  source switched on: 1 v3p, 2 v3n, 3 mid, 4 vbe, 5 vref (en1 and en5 are one tap)
* pre  pin precharged to 0 V (0) or VDD (1)
* drv  tester drives the pin until t_rel (1) or never (0)
.param code={code_nominal}
.param sel=0 pre=0 drv=0
* the tester clocks at 100 ns: it releases the pin one clock before the switch; the run
* ends 0.5 t_wait after the read, so a recovery longer than the wait still shows
.param t_rel=4.9u  t_sw=5u  t_end={t_sw+1.5*t_wait}
.csparam t_sw   = {t_sw}
.csparam t_read = {t_sw+t_wait}
.csparam t_end  = {t_end}

* ---- supply, trim and enables ------------------------------------------------------------
VDD  VDD 0 {vdd}
Et0  t0  0 VDD 0 {floor(code/1)-2*floor(code/2)}
Et1  t1  0 VDD 0 {floor(code/2)-2*floor(code/4)}
Et2  t2  0 VDD 0 {floor(code/4)-2*floor(code/8)}
Et3  t3  0 VDD 0 {floor(code/8)-2*floor(code/16)}
Et4  t4  0 VDD 0 {floor(code/16)-2*floor(code/32)}
* one enable goes high at t_sw, 1 ns edge
Ven1 en1 0 PWL(0 0 {t_sw} 0 {t_sw+1n} {vdd*(sel==1)})
Ven2 en2 0 PWL(0 0 {t_sw} 0 {t_sw+1n} {vdd*(sel==2)})
Ven3 en3 0 PWL(0 0 {t_sw} 0 {t_sw+1n} {vdd*(sel==3)})
Ven4 en4 0 PWL(0 0 {t_sw} 0 {t_sw+1n} {vdd*(sel==4)})
Ven5 en5 0 PWL(0 0 {t_sw} 0 {t_sw+1n} {vdd*(sel==5)})
xd VDD 0 VREF TP t0 t1 t2 t3 t4 en1 en2 en3 en4 en5 vref

* ---- tester ------------------------------------------------------------------------------
CTP  TP 0 {c_tester}
* pad leakage, and a DC path for the floating pin (0.3 pA at 0.3 V)
RTP  TP 0 1T
VPRE tpdrv 0 {vdd*pre}
VREL rel   0 PWL(0 {drv} {t_rel} {drv} {t_rel+1n} 0)
SDRV TP tpdrv rel 0 tester_driver
* bench switch, not a kit device
.model tester_driver sw vt=0.5 vh=0.1 ron=100 roff=1e14

.control
save v(VREF) v(TP) v(xd.x) v(xd.mid) v(xd.vbe) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)
set working = 1

* ---- reference: sources off, pin floating ------------------------------------------------
op
let vbase  = v(VREF)
let ic_op  = i(v.xd.vcore)
let isu_op = abs(i(v.xd.vsu))
let isp_op = abs(i(v.xd.vsp))
set bplot = $curplot
echo "vref_off_v = $&vbase"
if vbase > 0.5 & vbase < 0.7 & ic_op >= 0.3e-6 & isu_op < 10e-9 & isp_op < 10e-9
else
  set working = 0
  echo "testmode: pin floating: not in the working state: VREF $&vbase V, core $&ic_op A, start-up $&isu_op A and $&isp_op A"
end

* ---- parked: sources off, pin held at 0 V and at VDD -------------------------------------
alterparam drv=1
foreach p 0 1
  set pn = gnd
  if $p = 1
    set pn = vdd
  end
  alterparam sel=0
  alterparam pre=$p
  reset
  op
  let vh  = v(VREF)
  let ich = i(v.xd.vcore)
  let ish = abs(i(v.xd.vsu)) + abs(i(v.xd.vsp))
  let dh  = (vh - {$bplot}.vbase)*1e3
  let adh = abs(dh)
  echo "testmode: pin held at $pn: VREF moves $&dh mV from the pin floating"
  if vh > 0.5 & vh < 0.7 & ich >= 0.3e-6 & ish < 10e-9
  else
    set working = 0
    echo "testmode: pin held at $pn: not in the working state"
  end
  if $p = 0
    set hold_gnd_mv = "$&adh"
  else
    set hold_vdd_mv = "$&adh"
  end
end

* ---- switched: each source on, pin precharged --------------------------------------------
set shift_max = 0
set rec_max   = 0
set rerr_max  = 0
set srcname = ( v3p v3n mid vbe vref )
foreach s 1 2 3 4 5
  foreach p 0 1
    set sn = $srcname[$s]
    set pn = gnd
    if $p = 1
      set pn = vdd
    end
    alterparam sel=$s
    alterparam pre=$p
    reset
    tran 0.1u $&t_end 0 0.5u
    * working state at the start of the run
    let v_0  = v(VREF)[0]
    let ic_0 = i(v.xd.vcore)[0]
    let is_0 = abs(i(v.xd.vsu)[0]) + abs(i(v.xd.vsp)[0])
    if v_0 > 0.5 & v_0 < 0.7 & ic_0 >= 0.3e-6 & is_0 < 10e-9
    else
      set working = 0
      echo "testmode: $sn on, pin precharged to $pn: not in the working state at the start"
    end
    let vr = v(VREF)
    let tt = time
    let v0 = {$bplot}.vbase
    meas tran vread$s$p find v(VREF) at=$&t_read
    let shift = abs(vread$s$p - v0)*1e3
    * the pin against the selected node
    let vpn = v(TP) - v(VREF)
    if $s = 2
      let vpn = v(TP) - v(xd.x)
    end
    if $s = 3
      let vpn = v(TP) - v(xd.mid)
    end
    if $s = 4
      let vpn = v(TP) - v(xd.vbe)
    end
    meas tran tperr$s$p find vpn at=$&t_read
    let rerr = abs(tperr$s$p)*1e3
    * the last sample more than 0.5 mV from the reference
    let out   = abs(vr - v0) gt 0.5e-3
    let t_out = vecmax(out*tt)
    let rec   = (t_out - t_sw)*1e6
    if rec < 0
      let rec = 0
    end
    if t_out >= t_end - 1n
      echo "testmode: $sn on, pin precharged to $pn: VREF not back within 0.5 mV by the end of the run"
    end
    echo "testmode: $sn on, pin precharged to $pn: shift $&shift mV, recovery $&rec us, read error $&rerr mV"
    if shift > $shift_max
      set shift_max = "$&shift"
    end
    if rec > $rec_max
      set rec_max = "$&rec"
    end
    if rerr > $rerr_max
      set rerr_max = "$&rerr"
    end
  end
end

* ---- figures -----------------------------------------------------------------------------
if $working = 1
  echo "hold_gnd_mv = $hold_gnd_mv"
  echo "hold_vdd_mv = $hold_vdd_mv"
  echo "read_err_mv = $rerr_max"
  echo "recovery_us = $rec_max"
  echo "shift_mv = $shift_max"
else
  echo "testmode: not in the working state; no figure"
end
.endc
.end
