* murex-vref test mode: VREF shift at the tester's read time after a mux source is switched on
* Row test_mode: each of the five mux sources is switched onto the test pin TP, which carries
* the tester's load c_tester and was precharged to 0 V or to VDD (the pin's charge dumps onto
* the selected node, R5): ten runs, each from the operating point with the mux off. shift_mv
* is the largest |VREF at t_wait after the switch - VREF with test mode off| (t_wait is the
* wait of the trim script, in the tester's constants). VREF with test mode off is the .op
* with every source off and the pin left floating, as in use: a pin held at 0 V leaks through
* the five open gates and moves VREF by itself (0.05 mV typ, 0.28 mV ff at 27 C), which is
* no effect of a selected source. recovery_us is the worst time after the switch for VREF
* to come back within 0.5 mV of that value and stay there until the end of the run; the
* trim script's wait must be at least five times it (Architecture, Test port). Trim at the
* nominal code.
.include $ROOT/cells/vref.spice
.include $ROOT/benches/tester.inc
.param code={code_nominal}
* sel: the mux source switched on (1 v3p, 2 v3n, 3 mid, 4 vbe, 5 vref; 0 none); pre: the
* pin precharged to 0 V (0) or to VDD (1); drv: the tester drives the pin until t_rel (1)
* or never (0)
.param sel=0 pre=0 drv=0
* t_rel: the tester releases the pin; t_sw: the test port turns the source on (the tester
* clocks at 100 ns, so the release comes one clock before); the run ends 0.5 t_wait after
* the read, so a recovery longer than the wait still shows
.param t_rel=4.9u t_sw=5u t_end={t_sw+1.5*t_wait}
.csparam t_sw = {t_sw}
.csparam t_read = {t_sw+t_wait}
.csparam t_end = {t_end}
VDD VDD 0 {vdd}
* trim bits at the nominal code, from {vdd} as in the supply-current bench
Vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
* the enables from the test port's flops: one goes high at t_sw with a 1 ns edge
Ven1 en1 0 PWL(0 0 {t_sw} 0 {t_sw+1n} {vdd*(sel==1)})
Ven2 en2 0 PWL(0 0 {t_sw} 0 {t_sw+1n} {vdd*(sel==2)})
Ven3 en3 0 PWL(0 0 {t_sw} 0 {t_sw+1n} {vdd*(sel==3)})
Ven4 en4 0 PWL(0 0 {t_sw} 0 {t_sw+1n} {vdd*(sel==4)})
Ven5 en5 0 PWL(0 0 {t_sw} 0 {t_sw+1n} {vdd*(sel==5)})
xd VDD 0 VREF TP t0 t1 t2 t3 t4 en1 en2 en3 en4 en5 vref
* the tester: its load on the pin, and its driver holding the pin at 0 V or VDD until t_rel
CTP TP 0 {c_tester}
* the pin's pad leakage, and a DC path for the .op with the pin floating (0.3 pA at 0.3 V,
* far below the open gates' leakage)
RTP TP 0 1T
VPRE tpdrv 0 {vdd*pre}
VREL rel 0 PWL(0 {drv} {t_rel} {drv} {t_rel+1n} 0)
SDRV TP tpdrv rel 0 tester_driver
* an ideal bench switch for the tester's driver, not a device of the kit
.model tester_driver sw vt=0.5 vh=0.1 ron=100 roff=1e14
.control
save v(VREF) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)
* VREF with test mode off: every source off, the pin floating
op
let vbase = v(VREF)
let ic_op = i(v.xd.vcore)
let isu_op = abs(i(v.xd.vsu))
let isp_op = abs(i(v.xd.vsp))
set bplot = $curplot
echo "vref_off_v = $&vbase"
* working state (R4): a dead reference would read no shift at all, so without it no figure
set working = 0
if vbase > 0.5 & vbase < 0.7 & ic_op >= 0.3e-6 & isu_op < 10e-9 & isp_op < 10e-9
  set working = 1
else
  echo "testmode: not in the working state: VREF $&vbase V, core $&ic_op A, start-up $&isu_op A and $&isp_op A; no figure"
end
set shift_max = 0
set rec_max = 0
alterparam drv=1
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
    let vr = v(VREF)
    let tt = time
    let v0 = {$bplot}.vbase
    meas tran vread$s$p find v(VREF) at=$&t_read
    let shift = abs(vread$s$p - v0)*1e3
    * the last sample more than 0.5 mV from VREF with test mode off
    let out = abs(vr - v0) gt 0.5e-3
    let t_out = vecmax(out*tt)
    let rec = (t_out - t_sw)*1e6
    if rec < 0
      let rec = 0
    end
    if t_out >= t_end - 1n
      echo "testmode: $sn on, pin precharged to $pn: VREF not back within 0.5 mV by the end of the run"
    end
    echo "shift_{$sn}_{$pn}_mv = $&shift"
    echo "recovery_{$sn}_{$pn}_us = $&rec"
    if shift > $shift_max
      set shift_max = "$&shift"
    end
    if rec > $rec_max
      set rec_max = "$&rec"
    end
  end
end
if $working = 1
  echo "recovery_us = $rec_max"
  echo "shift_mv = $shift_max"
end
.endc
.end
