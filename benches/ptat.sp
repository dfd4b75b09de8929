*------------------------------------------------------------------------------
* ptat.sp - bench: the PTAT core alone, drawn and extracted
*------------------------------------------------------------------------------
* figure      dvbe_ut = (V(e1) - V(vbe)) / UT at the operating point: the
*             array's ratio, ln 8 = 2.079 for equal currents in Q1 and Q2
* state       core supply current >= 0.3 uA, else no figure
* start       hints only; the start-up is another block
VDD   VDD 0 {vdd}
xpt   VDD 0 pg ng vbe ptat
Btk   tk  0 V = temper + 273.15                      $ analysis temperature, K
.nodeset v(ng)=0.28 v(pg)={vdd-0.61} v(vbe)=0.64 v(xpt.e1)=0.686
+ v(xpt.v1)=0.22 v(xpt.v2)=0.22

.control
op
let icore_ua = -i(VDD)*1e6
let ut       = 8.617333e-5*v(tk)
let dvbe     = v(xpt.e1) - v(vbe)
if icore_ua ge 0.3
  let dvbe_ut = dvbe/ut
  print icore_ua dvbe_ut
else
  echo "ptat: core off, icore_ua = $&icore_ua; no figure"
end
.endc
.end
