*------------------------------------------------------------------------------
* loop.sp - bench: loop gain of both amplifier loops
*------------------------------------------------------------------------------
* rows         pm_amp1, pm_amp2 (Design condition 7): worst of six loads;
*              fold_kick: the output stage's fold loop kicked (VREF, M5, d5, MC)
* loads        mux off, and c_tester through each of the five sources
* loop         amp1 (output ng), amp2 (output pb2)
* trim         nominal code
*
* Method: both amplifiers sit inside their leaf cells (amp1 in ptat, amp2 in halfvbe), so a
* plain deck cannot put a series probe at an amplifier's output. The loop is instead read
* from driving-point impedances at that output (Blackman's impedance relation): an AC current
* of 1 A into the output node gives Z_loop with the loop alive, and Z_dead with the
* amplifier's inputs (both inputs and its tail bias gate) held at AC ground by 1 F, which
* removes every return path from the plant to the output, since all of them run through the
* amplifier. Then 1 + T = Z_dead / Z_loop, and T is the return ratio of the amplifier: the
* zeros of 1 + T are the loop's natural frequencies, and its margin reads as Tian's does.
* The holding capacitors are open at DC and the injected current has no DC part, so neither
* touches the operating point; no net of the cells is cut. Checked once against Tian's double
* injection through a probe cut into a copy of the cells (typ; mux off, vbe, mid): the
* margins agree within 0.1 degree. |T| = 1 and the margin there are interpolated between the
* two points (50 a decade) that bracket each crossing; the worst crossing counts.
* The deck changes values with alter and never resets the circuit.
* Kick: a 2 nA, 1 us current pulse into ng (amp1) or pb2 (amp2), no probe in the loop; and
* into VREF for the fold loop, which has no amplifier whose inputs a hold could silence (a hold
* on VREF or d5 also shorts MC, so the impedance relation would misread its gain).
* kick_ampN_CASE_back_pct is the deepest swing of that node back past its starting value
* after the pulse, in per cent of the kick's peak; kick_ampN_CASE_ring_pct is the next swing
* in the kick's direction in per cent of that one. Ringing shows in both (a second-order loop
* repeats the same ratio each half period); a slow pole-zero pair swings back once and then
* creeps home, a ring figure near 0. back_fold_pct is the fold loop's worst swing back: for a
* second-order loop, 23 % is a damping of 0.42, about 45 degrees of margin; where the swing
* back is a tiny fraction of the peak, its ring figure is a ratio of noise.
.include $ROOT/cells/vref.spice
.include $ROOT/benches/tester.inc
.include $ROOT/benches/hints.inc
.param code={code_nominal}
.csparam vdd_c = {vdd}
VDD VDD 0 {vdd}
* trim bits at the nominal code, from VDD as the logic drives them
Et0 t0 0 VDD 0 {floor(code/1)-2*floor(code/2)}
Et1 t1 0 VDD 0 {floor(code/2)-2*floor(code/4)}
Et2 t2 0 VDD 0 {floor(code/4)-2*floor(code/8)}
Et3 t3 0 VDD 0 {floor(code/8)-2*floor(code/16)}
Et4 t4 0 VDD 0 {floor(code/16)-2*floor(code/32)}
* the mux enables, all off here; the control section turns one on at a time
Ven1 en1 0 0
Ven2 en2 0 0
Ven3 en3 0 0
Ven4 en4 0 0
Ven5 en5 0 0
xd VDD 0 VREF TP t0 t1 t2 t3 t4 en1 en2 en3 en4 en5 vref
* the tester's load on the pin, and a DC path for the pin while the mux is off (pad leakage)
CTP TP 0 {c_tester}
RTP TP 0 1T
* the test currents into the amplifiers' outputs and the kicks, all off here; the control
* section sets them
IN1 0 xd.ng DC 0 AC 0
IN2 0 xd.pb2 DC 0 AC 0
IK1 0 xd.ng PULSE(0 0 1u 10n 10n 1u)
IK2 0 xd.pb2 PULSE(0 0 1u 10n 10n 1u)
IK3 0 VREF PULSE(0 0 1u 10n 10n 1u)
* the holds, 1e-21 F (nothing) until the control section sets 1 F: amp1's inputs v1, v2 and
* its tail gate pg; amp2's inputs st, vbe and its tail gate ng. Each hold returns to a source
* set to its node's operating-point voltage, so that where ngspice must fall back to a
* transient for the operating point (ss, cold), the held node starts and stays at that value
* instead of being pinned at 0 V by 1 F; where Newton converges the source does nothing.
CH1A xd.xpt.v1 h1a 1e-21
CH1B xd.xpt.v2 h1b 1e-21
CH1C xd.pg h1c 1e-21
CH2A xd.xhv.st h2a 1e-21
CH2B xd.vbe h2b 1e-21
CH2C xd.ng h2c 1e-21
VH1A h1a 0 0
VH1B h1b 0 0
VH1C h1c 0 0
VH2A h2a 0 0
VH2B h2b 0 0
VH2C h2c 0 0
.control
save v(VREF) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp) v(xd.ng) v(xd.pb2) v(xd.xpt.v1) v(xd.xpt.v2)
+ v(xd.pg) v(xd.xhv.st) v(xd.vbe)
set casename = ( off v3p v3n mid vbe vref )
set pm1_min = 1000
set pm2_min = 1000
set back3_max = -1
* no transient fallback: every analysis solves its own op by the same steps
* from the same hints as the checked op of its case, so it reaches the same
* state, or stops with an error and no figure (Design condition 13)
optran 1 1 1 0 0 0
set allok = 1
foreach k 0 1 2 3 4 5
  let kk = $k + 1
  set cn = $casename[$&kk]
  * the mux source of this case on, the one before off
  if $k > 0
    alter ven$k dc = $&vdd_c
  end
  if $k > 1
    let kp = $k - 1
    alter ven$&kp dc = 0
  end
  op
  let vr_op = v(VREF)
  let ic_op = i(v.xd.vcore)
  let isu_op = abs(i(v.xd.vsu))
  let isp_op = abs(i(v.xd.vsp))
  * working state (R4) at the operating point every AC run of this case linearises about
  if vr_op > 0.5 & vr_op < 0.7 & ic_op >= 0.3e-6 & isu_op < 10e-9 & isp_op < 10e-9
    * the holds' sources at the operating point
    alter vh1a dc = v(xd.xpt.v1)
    alter vh1b dc = v(xd.xpt.v2)
    alter vh1c dc = v(xd.pg)
    alter vh2a dc = v(xd.xhv.st)
    alter vh2b dc = v(xd.vbe)
    alter vh2c dc = v(xd.ng)
    * Z_loop of amp1's output
    alter in1 acmag = 1
    ac dec 50 0.1 100meg
    set pa = $curplot
    * Z_dead of amp1's output
    alter ch1a = 1
    alter ch1b = 1
    alter ch1c = 1
    ac dec 50 0.1 100meg
    set pc = $curplot
    alter ch1a = 1e-21
    alter ch1b = 1e-21
    alter ch1c = 1e-21
    alter in1 acmag = 0
    * Z_loop of amp2's output
    alter in2 acmag = 1
    ac dec 50 0.1 100meg
    set pb = $curplot
    * Z_dead of amp2's output
    alter ch2a = 1
    alter ch2b = 1
    alter ch2c = 1
    ac dec 50 0.1 100meg
    alter ch2a = 1e-21
    alter ch2b = 1e-21
    alter ch2c = 1e-21
    alter in2 acmag = 0
    let f = real(frequency)
    let n = length(f)
    foreach lp 1 2
      if $lp = 1
        let t = {$pc}.v(xd.ng)/{$pa}.v(xd.ng) - 1
      else
        let t = v(xd.pb2)/{$pb}.v(xd.pb2) - 1
      end
      let tm = mag(t)
      let tp = cph(t)*180/pi
      let t0 = real(t[0])
      let tdc = tm[0]
      let db = 20*log10(tm)
      * every crossing of |T| = 1 between two points, interpolated on log f
      let above = tm gt 1
      let a0 = above[0,n-2]
      let a1 = above[1,n-1]
      let cross = a0 ne a1
      let ncross = mean(cross)*(n-1)
      let d0 = db[0,n-2]
      let d1 = db[1,n-1]
      let fr = cross*d0/(cross*(d0 - d1) + (1 - cross))
      let lf0 = log10(f[0,n-2])
      let lf1 = log10(f[1,n-1])
      let fui = exp(ln(10)*(lf0 + fr*(lf1 - lf0)))
      let pmi = 180 + tp[0,n-2] + fr*(tp[1,n-1] - tp[0,n-2])
      let pm = vecmin(cross*pmi + (1 - cross)*1000)
      let fu = vecmax(cross*fui)
      if t0 <= 0
        echo "loop: amp$lp loop, $cn: T at 0.1 Hz is $&t0, not a negative-feedback loop gain"
        set allok = 0
      end
      if ncross < 1
        echo "loop: amp$lp loop, $cn: |T| never crosses 1 between 0.1 Hz and 100 MHz (|T| at 0.1 Hz $&tdc)"
        set allok = 0
      end
      let tdc_db = 20*log10(tdc)
      echo "t0_amp{$lp}_{$cn}_db = $&tdc_db"
      echo "fu_amp{$lp}_{$cn}_hz = $&fu"
      echo "pm_amp{$lp}_{$cn}_deg = $&pm"
      if $lp = 1
        if pm < $pm1_min
          set pm1_min = "$&pm"
        end
      else
        if pm < $pm2_min
          set pm2_min = "$&pm"
        end
      end
    end
    * the kicks, one loop at a time
    foreach lp 1 2 3
      if $lp = 1
        set lname = amp1
        alter @ik1[pulse] = [ 0 2n 1u 10n 10n 1u ]
        tran 10n 40u 0 20n
        alter @ik1[pulse] = [ 0 0 1u 10n 10n 1u ]
        let dv = v(xd.ng) - v(xd.ng)[0]
      end
      if $lp = 2
        set lname = amp2
        alter @ik2[pulse] = [ 0 2n 1u 10n 10n 1u ]
        tran 10n 40u 0 20n
        alter @ik2[pulse] = [ 0 0 1u 10n 10n 1u ]
        let dv = v(xd.pb2) - v(xd.pb2)[0]
      end
      if $lp = 3
        set lname = fold
        alter @ik3[pulse] = [ 0 2n 1u 10n 10n 1u ]
        tran 10n 40u 0 20n
        alter @ik3[pulse] = [ 0 0 1u 10n 10n 1u ]
        let dv = v(VREF) - v(VREF)[0]
      end
      * x1 the peak of the kick, x2 the deepest swing back past the start after the pulse,
      * x3 the largest swing in the kick's direction after x2
      let after = time gt 2.02u
      let x1 = vecmax(dv)
      let x2 = vecmin(after*dv)
      let at2 = after*(dv le x2*(1 - 1e-9))
      let t2 = vecmin(at2*time + (1 - at2)*1)
      let x3 = vecmax((time gt t2)*dv)
      let back = 0
      let ring = 0
      if x2 < 0
        let back = -x2/x1*100
        let ring = x3/(-x2)*100
      end
      echo "kick_{$lname}_{$cn}_back_pct = $&back"
      echo "kick_{$lname}_{$cn}_ring_pct = $&ring"
      if $lp = 3
        if back > $back3_max
          set back3_max = "$&back"
        end
      end
    end
  else
    echo "loop: $cn: not in the working state: VREF $&vr_op V, core $&ic_op A, start-up $&isu_op A and $&isp_op A"
    set allok = 0
  end
end
if $allok = 1
  echo "pm_amp1_deg = $pm1_min"
  echo "pm_amp2_deg = $pm2_min"
  echo "back_fold_pct = $back3_max"
else
  echo "loop: a load case is not in the working state or has no margin to read; no worst-case figure"
end
.endc
.end
