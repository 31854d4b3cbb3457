// ppg_channel_model: real-number model of the PPG photodiode channel, the second-order
// continuous-time delta-sigma modulator of analog/modulator.sp (CIFB, NRZ, one-bit DAC).
//
//   clk   5.12 MHz; the comparator decides on its rising edge
//   iin   photodiode current in A (0 to 8e-6), drained from the IN node as Ipd is
//   dout  the bit decided at the last rising edge (1 = DAC on, D = Q of the SR latch)
//
// The loop, in deviations from VCM's undisturbed level VCM0 (v1 = V(N1) - VCM0,
// v2 = V(N2) - VCM0), as in analog/modulator.sp:
//   photodiode   CPD dvin/dt = -(iin + in) - vin/RPD - irs,   irs = (vin - vx1)/RS
//   DAC          id1 = D*IDAC1 into X1;  id2 = (1 - D)*IDAC2 - ISINK2 into X2
//                (D = 1 takes IDAC2/2 out of X2, D = 0 gives IDAC2/2 in)
//   VCM          VCM = VCM0 + vk, vk the comparator's kickback on the bias cell's VCM node
//                (206 kohm rppd || 5 pF: time constant VCM_TAU, capacitance VCM_C):
//                  dvk/dt = -vk / VCM_TAU;  at each decision vk += KICK_QD / VCM_C (D the
//                  bit decided), at the clock's fall after it vk -= KICK_QD / VCM_C (the reset
//                  gives the charge back)
//   X levels     the COAs' Y is VCM; X follows Y through the X stage's followers:
//                  vx1 = VX1 + GYX1*vk,  vx2 = VCM0 + XY_OFFSET + GYX2*vk
//                C1 and C2 carry X's moves to N1 and N2 (the COA outputs are current sources):
//                  dv1 = GYX1*dvk,  dv2 = GYX2*dvk  (besides the integration below)
//   integrator 1 u1 = irs + id1 - ir2 (all the current X1 receives but C1's),
//                ir2 = (v1 - XY_OFFSET - GYX2*vk)/R2 = (V(N1) - V(X2))/R2
//                COA1: one-pole current amplifier, io1 = A(s) * ix1, ix1 = u1 - io1,
//                A(s) = A0 / (1 + s/wp), A0 * wp = 2 pi UGF
//                  dio1/dt = wp * (A0 * (u1 - io1) - io1)
//                C1 dv1/dt = -(io1 + ir2)        (V(N1) = -int e1 / C1 for A0 -> inf)
//   RD2          ird2 = (V(VRET) - V(X2))/RD2 into X2, VRET following VCM through the bias
//                cell's X-stage replica: V(VRET) - V(X2) = VRET_X2 + (GRET - GYX2)*vk
//   integrator 2 u2 = ir2 + id2 + ird2;  dio2/dt = wp * (A0 * (u2 - io2) - io2);
//                C2 dv2/dt = -io2
//   outputs      V1_LO <= v1 <= V1_HI, V2_LO <= v2 <= V2_HI (each COA output's swing limit
//                at the corner: its rails do not move with VCM)
//   comparator   D = 1 when V(INP) - V(INN) = vk - v2 > COMP_OFFSET (D = 1 when N2 < VCM);
//                the DAC follows after the loop's excess delay COMP_DELAY + DAC_DELAY
//   DAC charge   ISI_FC into X1 once per rise-and-fall pair of D (at each fall)
//   noise        in: the input-referred current noise, one-sided density
//                S(f) = NOISE_WHITE^2 + NOISE_FLICKER^2 * (1 kHz / f)^NOISE_ALPHA,
//                from a seeded generator
//
// Each clock period is integrated in STEPS steps when its closing edge arrives (the
// period is measured from the edges). The COA's output current is updated exactly for
// the step (its fast closed-loop pole, wp*(A0+1), is far above 1/dt); the node voltages
// by forward Euler (their time constants, RS*CPD = 940 ns and R2*C1 = 880 ns, are
// hundreds of steps). The DAC's switching instant inside a step is kept as the fraction
// of the step for which the new bit drives it, so the delay is not rounded to a step.
// The kick is put on at the first step of the period that follows the decision and taken
// off at the step holding the clock's fall; vk decays exactly over each step.
// The defaults are design values (doc/design-note.md) or typical-corner figures; the benches
// model_sndr and agreement set every block figure from their own simulations of the corner.
`timescale 1ns / 1fs

module ppg_channel_model #(
    // loop elements (analog/modulator.sp)
    parameter real C1 = 10.0e-12,         // integrator 1 capacitor, F
    parameter real C2 = 2.0e-12,          // integrator 2 capacitor, F
    parameter real R2 = 88.0e3,           // N1 to X2, ohm
    parameter real RS = 47.0e3,           // IN to X1, isolates Cpd, ohm
    parameter real CPD = 20.0e-12,        // photodiode capacitance (bench), F
    parameter real RPD = 1.0e9,           // photodiode shunt (bench), ohm
    parameter real VX1 = 1.474,           // DC level of X1 (IN's bias, sets RPD's leak), V
    parameter real XY_OFFSET = -0.176,    // X - Y of a COA, V (drives a DC current in R2)
    parameter real GYX1 = 0.84,           // X1's share of a move of Y (coa_ac, 1 kHz)
    parameter real GYX2 = 0.85,           // X2's share of a move of Y
    parameter real RD2 = 47.0e3,          // X2 to VRET, ohm
    parameter real VRET_X2 = 0.0068,      // V(VRET) - V(X2) at the operating point, V
    parameter real GRET = 0.85,           // VRET's share of a move of VCM (the bias cell's replica)
    // VCM: the bias cell's 206 kohm || 5 pF (comparator_char, INP on it)
    parameter real VCM_TAU_US = 1.08,     // VCM's time constant, us
    parameter real VCM_C_PF = 5.26,       // VCM's capacitance, pF
    // COA: one-pole current amplifier (coa_ac: loaded as integrator 1)
    parameter real COA_GAIN_DB = 83.8,    // DC current gain, dB
    parameter real COA_UGF_MHZ = 15.2,    // unity-gain frequency of the current gain, MHz
    // DAC (dac_char)
    parameter real IDAC1 = 8.0e-6,        // OUT1 into X1 when D = 1, A
    parameter real IDAC2 = 4.0e-6,        // steered OUT2 source, into X2 when D = 0, A
    parameter real ISINK2 = 2.0e-6,       // fixed sink at OUT2, A
    parameter real DAC_DELAY_NS = 2.0,    // D at 50% to OUT1 at half its step, ns
    parameter real ISI_FC = 0.0,          // charge error of one rise plus one fall, fC
    // comparator (comparator_char)
    parameter real COMP_OFFSET_MV = 0.0,  // V(INP) - V(INN) at the trip point, mV
    parameter real COMP_DELAY_NS = 3.0,   // CLK at 50% to Q or QB at 50%, ns
    parameter real KICK_Q0_FC = 0.0,      // charge put onto VCM by a decision of D = 0, fC
    parameter real KICK_Q1_FC = 0.0,      // the same for D = 1, fC
    // input-referred current noise (noise: .noise, DAC held on)
    parameter real NOISE_WHITE = 0.0,     // white level, A/sqrt(Hz)
    parameter real NOISE_FLICKER = 0.0,   // flicker density at 1 kHz, A/sqrt(Hz)
    parameter real NOISE_ALPHA = 1.0,     // flicker slope of the power density, 0.5 to 1.8
    parameter int  SEED = 1,              // noise generator seed (fixed: runs repeat)
    // time stepping
    parameter int  STEPS = 64,            // steps per clock period
    parameter real TCLK_NS = 195.3125,    // the period assumed before the second edge, ns
    // output swing limits, V(N) - VCM0 (model_sndr.clip: the loop filter railed, typical)
    parameter real V1_HI = 1.49,          // N1's upper limit, V
    parameter real V1_LO = -1.56,         // N1's lower limit, V
    parameter real V2_HI = 1.61,          // N2's upper limit, V
    parameter real V2_LO = -1.63          // N2's lower limit, V
) (
    input  logic clk,
    input  real  iin,
    output logic dout
);
    localparam real PI = 3.14159265358979;
    localparam int NFLICK = 12;           // flicker: Lorentzians at 1 Hz * 10^(k/2)
    localparam real FLICK_F0 = 1.0;
    localparam real FLICK_R = 3.16227766016838;

    // COA: A0 and its pole wp = 2 pi UGF / A0
    localparam real A0 = 10.0 ** (COA_GAIN_DB / 20.0);
    localparam real WP = 2.0 * PI * COA_UGF_MHZ * 1.0e6 / A0;
    localparam real TD_NS = COMP_DELAY_NS + DAC_DELAY_NS;

    localparam real VCM_C = VCM_C_PF * 1.0e-12;
    localparam real VCM_TAU = VCM_TAU_US * 1.0e-6;

    // state
    real vin, v1, v2, io1, io2;
    real vk;                              // VCM's move from VCM0 (kickback), V
    real t_fall;                          // the last falling clock edge, ns
    real in_noise;                        // input-referred noise current over the period
    real flick [NFLICK];
    logic d_now;                          // the bit the DAC follows after TD_NS
    logic d_prev;                         // the bit before it
    real t_last;
    logic started;
    longint unsigned rng;

    // xorshift64* uniform in (0, 1), and a Box-Muller normal
    function automatic real uniform();
        rng = rng ^ (rng >> 12);
        rng = rng ^ (rng << 25);
        rng = rng ^ (rng >> 27);
        return (real'((rng * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real a, b;
        a = uniform();
        b = uniform();
        return $sqrt(-2.0 * $ln(a)) * $cos(2.0 * PI * b);
    endfunction

    // the noise current held over one period of length t (s): white, sampled and held
    // (one-sided density 2 sigma^2 t), plus flicker K / f^alpha (K = NOISE_FLICKER^2 *
    // 1000^alpha) as a sum of first-order processes at fk = 1 Hz * r^k, r = 10^(1/2), of
    // variance K ln(r) sin(pi alpha / 2) fk^(1 - alpha) each: a process of variance v and
    // corner fk has the density (2 v / (pi fk)) / (1 + (f / fk)^2), and their sum over
    // fk is K / f^alpha (the integral of u^(alpha - 1) / (1 + u^2) is pi / (2 sin(pi alpha / 2)))
    function automatic real flicker_var(int k);
        real fk;
        fk = FLICK_F0 * (FLICK_R ** k);
        return NOISE_FLICKER * NOISE_FLICKER * (1000.0 ** NOISE_ALPHA) * $ln(FLICK_R)
               * $sin(PI * NOISE_ALPHA / 2.0) * (fk ** (1.0 - NOISE_ALPHA));
    endfunction

    function automatic real noise_sample(real t);
        real s, a;
        s = NOISE_WHITE * $sqrt(1.0 / (2.0 * t)) * normal();
        for (int k = 0; k < NFLICK; k++) begin
            a = $exp(-2.0 * PI * FLICK_F0 * (FLICK_R ** k) * t);
            flick[k] = a * flick[k] + $sqrt((1.0 - a * a) * flicker_var(k)) * normal();
            s = s + flick[k];
        end
        return s;
    endfunction

    // one period of length t (s) ending now, iin held over it
    task automatic integrate_period(real t);
        real dt, td, frac, d, id1, id2, irs, ir2, ird2, u1, u2, k, e, i1inf, i2inf, a1, a2;
        real q, ak, dvk;
        logic fall;
        int jsw, jfall;
        dt = t / STEPS;
        td = TD_NS * 1.0e-9;
        fall = d_prev & ~d_now;
        jsw = int'($floor(td / dt));        // the step in which D switches
        if (jsw > STEPS - 1) jsw = STEPS - 1;
        // the step holding the clock's fall (none before the first fall)
        jfall = -1;
        if (t_fall > t_last) jfall = int'($floor((t_fall - t_last) * 1.0e-9 / dt));
        if (jfall > STEPS - 1) jfall = STEPS - 1;
        q = (d_now ? KICK_Q1_FC : KICK_Q0_FC) * 1.0e-15;
        ak = $exp(-dt / VCM_TAU);
        k = WP * (A0 + 1.0);
        e = $exp(-k * dt);
        for (int j = 0; j < STEPS; j++) begin
            // the decision's kick on VCM, and its return at the reset; X and N follow
            dvk = 0.0;
            if (j == 0) dvk = q / VCM_C;
            if (j == jfall) dvk = dvk - q / VCM_C;
            vk = vk + dvk;
            v1 = v1 + GYX1 * dvk;
            v2 = v2 + GYX2 * dvk;
            // share of this step for which the new bit drives the DAC
            frac = ((j + 1) * dt - td) / dt;
            if (frac < 0.0) frac = 0.0;
            if (frac > 1.0) frac = 1.0;
            d = frac * (d_now ? 1.0 : 0.0) + (1.0 - frac) * (d_prev ? 1.0 : 0.0);
            id1 = d * IDAC1;
            // the inter-symbol charge of a rise-and-fall pair, at the fall
            if (fall && j == jsw)
                id1 = id1 + ISI_FC * 1.0e-15 / dt;
            id2 = (1.0 - d) * IDAC2 - ISINK2;
            irs = (vin - VX1 - GYX1 * vk) / RS;
            ir2 = (v1 - XY_OFFSET - GYX2 * vk) / R2;
            ird2 = (VRET_X2 + (GRET - GYX2) * vk) / RD2;
            u1 = irs + id1 - ir2;
            u2 = ir2 + id2 + ird2;
            // COA outputs: exact over the step for u held; a = their mean over the step
            i1inf = A0 / (A0 + 1.0) * u1;
            i2inf = A0 / (A0 + 1.0) * u2;
            a1 = i1inf + (io1 - i1inf) * (1.0 - e) / (k * dt);
            a2 = i2inf + (io2 - i2inf) * (1.0 - e) / (k * dt);
            io1 = i1inf + (io1 - i1inf) * e;
            io2 = i2inf + (io2 - i2inf) * e;
            v1 = v1 - (a1 + ir2) * dt / C1;
            v2 = v2 - a2 * dt / C2;
            // VCM's decay over the step, carried to N1 and N2 as above
            dvk = vk * (ak - 1.0);
            vk = vk + dvk;
            v1 = v1 + GYX1 * dvk;
            v2 = v2 + GYX2 * dvk;
            if (v1 > V1_HI) v1 = V1_HI;
            if (v1 < V1_LO) v1 = V1_LO;
            if (v2 > V2_HI) v2 = V2_HI;
            if (v2 < V2_LO) v2 = V2_LO;
            vin = vin + (-(iin + in_noise) - vin / RPD - irs) * dt / CPD;
        end
    endtask

    initial begin
        dout = 1'b0;
        d_now = 1'b0;
        d_prev = 1'b0;
        started = 1'b0;
        v1 = 0.0;
        v2 = 0.0;
        io1 = 0.0;
        io2 = 0.0;
        vin = VX1;
        vk = 0.0;
        in_noise = 0.0;
        t_last = 0.0;
        t_fall = 0.0;
        rng = 64'h9E3779B97F4A7C15 ^ longint'(SEED);
        if (rng == 0) rng = 64'h1;
        for (int k = 0; k < NFLICK; k++) flick[k] = 0.0;
    end

    // the clock's fall: the comparator's reset, when its inputs take back the decision's charge
    always @(negedge clk) t_fall = $realtime;

    always @(posedge clk) begin : edge_k
        real t;
        logic b;
        if (!started) begin
            // start from the photodiode node's DC point at this input, and each flicker
            // process from its stationary spread (the 1 Hz one would take 0.16 s to get there)
            started = 1'b1;
            vin = (VX1 / RS - iin) / (1.0 / RS + 1.0 / RPD);
            for (int k = 0; k < NFLICK; k++) flick[k] = $sqrt(flicker_var(k)) * normal();
        end else begin
            t = ($realtime - t_last) * 1.0e-9;
            integrate_period(t);
            in_noise = noise_sample(t);
        end
        t_last = $realtime;
        // decide on N2 against VCM (VCM0 + vk) with the comparator's offset
        b = ((vk - v2) * 1.0e3 > COMP_OFFSET_MV);
        d_prev = d_now;
        d_now = b;
        dout <= b;
    end
endmodule
