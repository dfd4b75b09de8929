*------------------------------------------------------------------------------
* headroom.sp - bench: saturation margin of each short device
*------------------------------------------------------------------------------
* figures  mV at the checked operating point; hr_min_mv the least
* margin   VDS - VDSsat (VSD - VSDsat for PMOS); M5 VSD - 4 UT
* VDSsat   PSP operating-point variable vdss, @n.<dev>.nsg13_lv_<type>[vdss]
*          (drain saturation voltage at actual bias; 3.9 UT in weak inversion)
* Workaround: ngspice ends a device name at its first '[', so the bus
* instances XM3[0..3] cannot be read; M3's VSDsat is read from XMPT, its
* mirror twin (same size, gate, source and bulk): equal to XM3[0]'s within
* 0.001 mV at typ, slow_cold and fast_hot (show).
* Hazard: the @ names are the schematic's devices. Under the drawn core the
* extraction renumbers them; scripts/pex.tcl gives MN1 and MN2 back their
* names (each the one device of its size and nets), and the figures agree
* with the schematic's within 1.1 mV at typ.
.include $ROOT/cells/vref.spice
.include $ROOT/benches/tester.inc
.include $ROOT/benches/hints.inc

* ---- Macro and sources -------------------------------------------------------
.param code={code_nominal}
VDD   VDD 0 {vdd}
Et0   t0  0 VDD 0 {floor(code/1)-2*floor(code/2)}
Et1   t1  0 VDD 0 {floor(code/2)-2*floor(code/4)}
Et2   t2  0 VDD 0 {floor(code/4)-2*floor(code/8)}
Et3   t3  0 VDD 0 {floor(code/8)-2*floor(code/16)}
Et4   t4  0 VDD 0 {floor(code/16)-2*floor(code/32)}
xd    VDD 0 VREF TP t0 t1 t2 t3 t4 0 0 0 0 0 vref    $ mux off
CTP   TP  0 10p                                      $ tester pin, parked
Btk   tk  0 V = temper + 273.15                      $ analysis temperature, K

* ---- Analysis ----------------------------------------------------------------
.control
* the checked op may come from the transient fallback: at ss, 120 C, 1.08 V
* Newton fails from the hints, and the row's miss there (about -148 mV) is
* far beyond the fallback's millivolts (failure notes, section 2.5)
op
let vref_v   = v(VREF)
let icore_ua = i(v.xd.vcore)*1e6
let isu_na   = i(v.xd.vsu)*1e9
let isp_na   = i(v.xd.vsp)*1e9
* working state (R4): VREF 0.5..0.7 V, core current >= 0.3 uA, start-up under 10 nA
let okop = (vref_v gt 0.5) & (vref_v lt 0.7) & (icore_ua ge 0.3) & (abs(isu_na) lt 10) & (abs(isp_na) lt 10)
if okop
  * saturation voltages, V
  let sat_m3  = @n.xd.xos.xmpt.nsg13_lv_pmos[vdss]
  let sat_mc  = @n.xd.xos.xmc.nsg13_lv_nmos[vdss]
  let sat_m6  = @n.xd.xos.xm6.nsg13_lv_nmos[vdss]
  let sat_mp  = @n.xd.xos.xmp.nsg13_lv_pmos[vdss]
  let sat_mn1 = @n.xd.xpt.xmn1.nsg13_lv_nmos[vdss]
  let sat_mn2 = @n.xd.xpt.xmn2.nsg13_lv_nmos[vdss]
  let sat_tl2 = @n.xd.xhv.xa2.xmt.nsg13_lv_nmos[vdss]
  let ut      = 8.617333e-5*v(tk)
  * margins, mV
  let hr_m3_mv    = (v(VDD) - v(xd.xos.s) - sat_m3)*1e3
  let hr_mc_mv    = (v(VREF) - v(xd.xos.d5) - sat_mc)*1e3
  let hr_m6_mv    = (v(xd.xos.d5) - sat_m6)*1e3
  let hr_mp_mv    = (v(VDD) - v(VREF) - sat_mp)*1e3
  let hr_m5_mv    = (v(xd.xos.s) - v(xd.xos.d5) - 4*ut)*1e3
  let hr_v1_mv    = (v(xd.xpt.v1) - sat_mn1)*1e3
  let hr_v2_mv    = (v(xd.xpt.v2) - sat_mn2)*1e3
  let hr_tail2_mv = (v(xd.xhv.xa2.tail) - sat_tl2)*1e3
  * least margins
  * Hazard: compose reads "5 -2" as 5 - 2, so the minima come from vectors
  * filled by index.
  let hr_sinks    = vector(2)
  let hr_sinks[0] = hr_v1_mv
  let hr_sinks[1] = hr_v2_mv
  let hr_sink_mv  = vecmin(hr_sinks)
  let hr_all      = vector(7)
  let hr_all[0]   = hr_m3_mv
  let hr_all[1]   = hr_mc_mv
  let hr_all[2]   = hr_m6_mv
  let hr_all[3]   = hr_mp_mv
  let hr_all[4]   = hr_m5_mv
  let hr_all[5]   = hr_sink_mv
  let hr_all[6]   = hr_tail2_mv
  let hr_min_mv   = vecmin(hr_all)
  echo "hr_m3_mv = $&hr_m3_mv"
  echo "hr_mc_mv = $&hr_mc_mv"
  echo "hr_m6_mv = $&hr_m6_mv"
  echo "hr_mp_mv = $&hr_mp_mv"
  echo "hr_m5_mv = $&hr_m5_mv"
  echo "hr_sink_mv = $&hr_sink_mv"
  echo "hr_tail2_mv = $&hr_tail2_mv"
  echo "hr_min_mv = $&hr_min_mv"
else
  echo "headroom: operating point not in the working state: VREF $&vref_v V, core $&icore_ua uA, start-up $&isu_na nA and $&isp_na nA; no figures"
end
.endc
.end
