//-----------------------------------------------------------------------------
// vref.va - behavioural model of the murex-vref macro
//-----------------------------------------------------------------------------
// The macro as an SoC sees it, in continuous time (OpenVAF: no transition,
// cross, timer, idtmod or absdelay). Every parameter comes from a block
// simulation at one corner: benches/model.tcl fits them and writes the card.
// The defaults are its fit at typ in the CI run of commit 5ee1a16 (extracted
// core, the reference current copied from M1), which benches/yield.tcl runs;
// refit them when the cells change.
//
//   theta  = (T - T0) / 100 K,  UT = kT/q
//   D      = D2 theta^2 + D3 theta^3 + D4 theta^4 + D5 theta^5
//   ICORE  = I0 (T/T0)^MI exp(D)                                  core current
//   VBE    = VG0 - (VG0 - VBE0) T/T0 - ETA UT ln(T/T0) + NI UT D  Q2, VBE2
//   MID    = KH VBE + VH                                          half VBE
//   X      = MID + VX0 + VX1 theta + VX2 theta^2                  VSG7
//   V3N    = V3I + K3 UT + C32 theta^2 + C33 theta^3 + G3 D       V3 at NOM
//   W(c)   = 1 + sum_k R_k c_k                                    M5 width
//   N5     = N50 (1 + N51 theta + N52 theta^2)
//   V3     = V3N + N5 UT ln(W(code) / W(NOM))                     trim
//   LINE   = LS (VDD - VDD0) + LQ (VDD - VDD0)^2,  LS = LS0 + LS1 theta + LS2 theta^2
//   VREF   = s (X + V3 + LINE) + LS TZ dVDD/dt,  behind ROUT and COUT
//   s      : s + TSU ds/dt = step(VDD - VON)                      start-up
//
// VREF = V3 + VBE/2 in the design's terms: X is VBE/2 plus the intercept of
// M7's body bias, V3 = VSG4 - VSG5 is PTAT (K3 UT) with a small intercept
// and curvature. D is the core current's departure from a power law of T,
// which the sinks' triode region at the hot end sets; it moves VBE and V3.
// The supply path is the line sensitivity with the zero where the rejection
// starts to fall (1/(2 pi TZ)); ROUT and COUT give its pole.
//
// Model range. npn13G2 (VBIC) is characterised for VBE 0.65 to 0.96 V, Vce
// 0.4 to 2.0 V, and was measured at 27 C only (the kit's model header:
// TNOM 27, measurement temperature 27 C; its temperature law is VBIC's, not
// measured). Q2, diode-connected, runs at VBE = Vce 0.64 V (-20 C) to 0.40 V
// (120 C), below that range at every temperature: the transistor figures
// this model is fitted to carry that caveat.
// Fitted over -20 to 120 C and 1.08 to 1.32 V; outside, the polynomials in
// theta are extrapolations. The AC and start-up parameters are the corner's
// own point (its temperature and supply), RON the test mux block's.

`include "constants.vams"
`include "disciplines.vams"

module murex_vref (VDD, VSS, VREF, TP, t0, t1, t2, t3, t4, en1, en2, en3, en4, en5, SU);
    inout  VDD, VSS, VREF, TP, SU;
    input  t0, t1, t2, t3, t4, en1, en2, en3, en4, en5;
    electrical VDD, VSS, VREF, TP, t0, t1, t2, t3, t4, en1, en2, en3, en4, en5, SU;
    electrical s;                                   // start-up state, 0..1

    // ---- Core: PTAT current and VBE2 --------------------------------------
    parameter real    T0   = 300.15       from (0:inf);   // K, fit temperature (27 C)
    parameter real    I0   = 5.577841e-06 from (0:inf);   // A, core current at T0
    parameter real    MI   = 0.9755987;                   // core current power of T
    parameter real    D2   = -0.01422621;                 // departure of ln ICORE, theta^2
    parameter real    D3   = -0.002441266;                //   theta^3
    parameter real    D4   = -0.01736254;                 //   theta^4
    parameter real    D5   = -0.01121493;                 //   theta^5
    parameter real    VBE0 = 0.5645013    from (0:inf);   // V, VBE2 at T0
    parameter real    VG0  = 0.9824536    from (0:inf);   // V, extrapolated bandgap
    parameter real    ETA  = 3.296096;                    // curvature of VBE (XTI - MI)
    parameter real    NI   = 1.352528;                    // VBE's share of D, in UT

    // ---- Half VBE and M7 ---------------------------------------------------
    parameter real    KH   = 0.4988402;                   // mid / VBE
    parameter real    VH   = 0.0006957505;                // V, offset of mid
    parameter real    VX0  = 0.04571974;                  // V, X - MID at T0
    parameter real    VX1  = -0.01381627;                 // V, slope a 100 K
    parameter real    VX2  = -0.0003592254;               // V, curvature a (100 K)^2

    // ---- V3 and trim -------------------------------------------------------
    parameter real    V3I  = -0.02667267;                 // V, intercept of V3 at 0 K
    parameter real    K3   = 11.30737;                    // V3's PTAT gain, in UT
    parameter real    C32  = -1.110143e-05;               // V, curvature, theta^2
    parameter real    C33  = -0.0007112678;               // V, theta^3
    parameter real    G3   = -0.1071343;                  // V, V3's share of D
    parameter integer NOM  = 12           from [0:31];    // code of the fit (blank fuses)
    parameter real    N50  = 1.251713     from (0:inf);   // M5's slope factor at T0
    parameter real    N51  = 0.0133813;                   // its slope a 100 K
    parameter real    N52  = 0.01229113;                  // its curvature
    parameter real    R0   = 0.0593226    from [0:inf);   // segment 0 over M5's base width
    parameter real    R1   = 0.11864      from [0:inf);   // segment 1
    parameter real    R2   = 0.2372707    from [0:inf);   // segment 2
    parameter real    R3   = 0.4745219    from [0:inf);   // segment 3
    parameter real    R4   = 0.9490153    from [0:inf);   // segment 4

    // ---- Supply ------------------------------------------------------------
    parameter real    VDD0 = 1.2          from (0:inf);   // V, fit supply
    parameter real    LS0  = 0.0009509173;                // V/V, line sensitivity at T0
    parameter real    LS1  = 0.0002577114;                // V/V a 100 K
    parameter real    LS2  = 0.0003814741;                // V/V a (100 K)^2
    parameter real    LQ   = -0.0007905839;               // V/V^2, curvature in VDD
    parameter real    TZ   = 4.634633e-05 from [0:inf);   // s, zero of the supply path
    parameter real    ROUT = 206977.7     from (0:inf);   // ohm, output resistance
    parameter real    COUT = 2.238409e-12 from (0:inf);   // F, output capacitance
    parameter real    KDD  = 1.555593     from (0:inf);   // supply current / core current

    // ---- Start-up and test mux ---------------------------------------------
    parameter real    VON  = 0.7444694    from (0:inf);   // V, supply threshold of the core
    parameter real    TSU  = 6.845918e-06 from (0:inf);   // s, start-up time constant
    parameter real    ISU  = 1.390491e-07 from [0:inf);   // A, start-up current while starting
    parameter real    RON  = 16436.6      from (0:inf);   // ohm, mux switch, on
    parameter real    ROFF = 1.0e12       from (0:inf);   // ohm, mux switches, off: TP to the VREF tap
    parameter real    VW   = 0.01         from (0:inf);   // V, width of the logic and supply steps

    real T, ut, th, d, icore, vbe, vmid, vx, v3n, v3, w, wn, n5, ls, dv, line;
    real b0, b1, b2, b3, b4, e1, e2, e3, e4, e5, on, vref_dc, half;

    // smooth step, 0 below zero, 1 above
    analog function real step;
        input u;
        real  u;
        begin
            if (u > 40.0)       step = 1.0;
            else if (u < -40.0) step = 0.0;
            else                step = 1.0 / (1.0 + exp(-u));
        end
    endfunction

    analog begin
        T    = $temperature;
        ut   = $vt;
        th   = (T - T0) / 100.0;
        half = V(VDD, VSS) / 2.0;

        // ---- core: current and VBE2 with its curvature ----
        d     = D2 * pow(th, 2) + D3 * pow(th, 3) + D4 * pow(th, 4) + D5 * pow(th, 5);
        icore = I0 * pow(T / T0, MI) * exp(d);
        vbe   = VG0 - (VG0 - VBE0) * T / T0 - ETA * ut * ln(T / T0) + NI * ut * d;

        // ---- half VBE, and x = VSG7 with M7's body-bias intercept ----
        vmid = KH * vbe + VH;
        vx   = vmid + VX0 + VX1 * th + VX2 * th * th;

        // ---- V3 = VSG4 - VSG5: PTAT with its intercept, at NOM ----
        v3n = V3I + K3 * ut + C32 * th * th + C33 * pow(th, 3) + G3 * d;

        // ---- trim: M5's width from the code ----
        b0 = step((V(t0, VSS) - half) / VW);
        b1 = step((V(t1, VSS) - half) / VW);
        b2 = step((V(t2, VSS) - half) / VW);
        b3 = step((V(t3, VSS) - half) / VW);
        b4 = step((V(t4, VSS) - half) / VW);
        w  = 1.0 + R0 * b0 + R1 * b1 + R2 * b2 + R3 * b3 + R4 * b4;
        wn = 1.0 + R0 * (NOM % 2) + R1 * ((NOM / 2) % 2) + R2 * ((NOM / 4) % 2)
                 + R3 * ((NOM / 8) % 2) + R4 * ((NOM / 16) % 2);
        n5 = N50 * (1.0 + N51 * th + N52 * th * th);
        v3 = v3n + n5 * ut * ln(w / wn);

        // ---- supply: line sensitivity ----
        ls   = LS0 + LS1 * th + LS2 * th * th;
        dv   = V(VDD, VSS) - VDD0;
        line = ls * dv + LQ * dv * dv;
        vref_dc = vx + v3 + line;

        // ---- start-up: first order once the supply passes VON ----
        on = step((V(VDD, VSS) - VON) / VW);
        I(s) <+ V(s) - on;
        I(s) <+ ddt(TSU * V(s));

        // ---- output: Thevenin source, ROUT, COUT; the supply's zero ----
        I(VREF, VSS) <+ (V(VREF, VSS) - V(s) * vref_dc - ls * TZ * ddt(V(VDD, VSS))) / ROUT;
        I(VREF, VSS) <+ ddt(COUT * V(VREF, VSS));

        // ---- supply current, start-up current ----
        I(VDD, VSS) <+ V(s) * KDD * icore;
        I(SU, VSS)  <+ ISU * on * (1.0 - V(s));

        // ---- test mux: one tap on VREF (en1, en5), x, mid, vbe ----
        e1 = step((V(en1, VSS) - half) / VW);
        e2 = step((V(en2, VSS) - half) / VW);
        e3 = step((V(en3, VSS) - half) / VW);
        e4 = step((V(en4, VSS) - half) / VW);
        e5 = step((V(en5, VSS) - half) / VW);
        I(TP, VREF) <+ (e1 + e5) * V(TP, VREF) / RON + V(TP, VREF) / ROFF;
        I(TP, VSS)  <+ (e2 * (V(TP, VSS) - V(s) * vx) + e3 * (V(TP, VSS) - V(s) * vmid)
                       + e4 * (V(TP, VSS) - V(s) * vbe)) / RON;
    end
endmodule
