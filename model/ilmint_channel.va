// Behavioural model of the ilmint energy channel, continuous time and event-free.
`include "disciplines.vams"
`include "constants.vams"

module ilmint_channel(IN, X1, X8, VCM, VREF1, VREF8, VTAU, IREF, VDD, VSS);
    inout IN, X1, X8, VCM, VREF1, VREF8, VTAU, IREF, VDD, VSS;
    electrical IN, X1, X8, VCM, VREF1, VREF8, VTAU, IREF, VDD, VSS;
    electrical TAP, SUM, VPLUS, INT;
    electrical STAGE1, LAG, STAGE3, CS, X1_STATE, X8_STATE;

    // NETWORK (network run, model/network.sp: DC for R1 and R2, AC for the tap)
    parameter real r1 = 200 from (0:inf);             // IN to TAP, ohm
    parameter real r2 = 250 from (0:inf);             // TAP to SUM, ohm
    parameter real c_tap = 33e-12 from (0:inf);       // TAP to VSS, F

    // INTEGRATOR (loop run, model/loop.sp: the op-amp's gain in the channel, the pair's operating point)
    parameter real a0 = 6.5e4 from (0:inf);           // DC gain
    parameter real f_p1 = 18e3 from (0:inf);          // dominant pole, Hz
    parameter real f_p2 = 200e3 from (0:inf);         // second integrator's pole, Hz
    parameter real f_z = 2e6 from (0:inf);            // its zero, Hz
    parameter real f_p3 = 200e6 from (0:inf);         // pole above the crossover, Hz
    parameter real v_steer = 0.2 from (0:inf);        // tail current over pair gm, the pair's Vov, V
    parameter real int_low = 0.05;                    // not fitted: INT only rises in operation, V
    parameter real int_high = 1.5;                    // top of INT with SUM pulled down, V

    // FEEDBACK (loop run: admittance between SUM and INT, and the decay after a large step)
    parameter real c_f = 18e-12 from (0:inf);         // F
    parameter real g_leak = 7e-6 from (0:inf);        // small-signal conductance, S
    parameter real leak_fall = 0.0 from [-0.3:inf);   // fall of the conductance with its voltage, 1/V

    // OVERLOAD CATCHER (loop run: SUM pulled down at DC past INT's range)
    parameter real catch_v = 0.0;                     // SUM level where it starts, V
    parameter real catch_g = 0.05 from [0:inf);       // S
    parameter real catch_soft = 0.01 from (0:inf);    // knee width, V

    // SERVO (loop run: the OTA driven at its input and at C_S)
    parameter real servo_gm = 70e-9 from (0:inf);     // OTA, S
    parameter real servo_go = 2e-12 from (0:inf);     // OTA's output conductance, S
    parameter real servo_c = 25e-12 from (0:inf);     // C_S, F
    parameter real servo_k = 0.02 from (0:inf);       // C_S to VPLUS, follower and divider

    // OUTPUT AMPLIFIERS (amplifier run, model/amplifiers.sp: AC gain and bandwidth, DC output range)
    parameter real x1_gain = 1.0 from (0:inf);
    parameter real x1_f3db = 20e6 from (0:inf);       // Hz
    parameter real x1_low = 0.1;                      // V
    parameter real x1_high = 1.7;
    parameter real x8_gain = 8.0 from (0:inf);
    parameter real x8_f3db = 5e6 from (0:inf);
    parameter real x8_low = 0.1;
    parameter real x8_high = 1.7;
    parameter real out_soft = 0.02 from (0:inf);      // not fitted: knee of the output clips, V

    // BIAS INPUT
    parameter real r_iref = 50e3 from (0:inf);        // not fitted: holds IREF near 0.5 V, ohm

    // Internal states are volts across a unit conductance.
    parameter real g_state = 1e-3 from (0:inf);

    real drive, steer, lag_mix, x1_target, x8_target;

    // ln(1 + exp(u)), written so that exp never overflows
    analog function real softplus;
        input u;
        real u;
        begin
            softplus = max(u, 0) + ln(1 + exp(-abs(u)));
        end
    endfunction

    // Smooth clip of v into [low, high] with a knee of width soft at each end
    analog function real soft_clip;
        input v, low, high, soft;
        real v, low, high, soft, lifted;
        begin
            lifted = low + soft * softplus((v - low) / soft);
            soft_clip = high - soft * softplus((high - lifted) / soft);
        end
    endfunction

    analog begin
        // NETWORK
        I(IN, TAP) <+ V(IN, TAP) / r1;
        I(TAP, SUM) <+ V(TAP, SUM) / r2;
        I(TAP, VSS) <+ c_tap * ddt(V(TAP, VSS));

        // FEEDBACK
        // The leak's conductance moves with its voltage as far as the gate drive falls short of its need.
        I(SUM, INT) <+ c_f * ddt(V(SUM, INT)) + g_leak * V(SUM, INT) / (1 + leak_fall * abs(V(SUM, INT)));

        // INTEGRATOR
        // A square-law pair steers its whole tail at sqrt(2) Vov, so the input is
        // limited before the loop's poles. Both pieces meet with zero slope.
        drive = V(VPLUS, SUM) / v_steer;
        if (abs(drive) < sqrt(2))
            steer = v_steer * drive * sqrt(1 - drive * drive / 4);
        else
            steer = v_steer * (drive > 0 ? 1 : -1);
        I(STAGE1) <+ g_state * (V(STAGE1) - a0 * steer);
        I(STAGE1) <+ g_state * ddt(V(STAGE1)) / (`M_TWO_PI * f_p1);
        I(LAG) <+ g_state * (V(LAG) - V(STAGE1));
        I(LAG) <+ g_state * ddt(V(LAG)) / (`M_TWO_PI * f_p2);
        lag_mix = (f_p2 / f_z) * V(STAGE1) + (1 - f_p2 / f_z) * V(LAG);
        I(STAGE3) <+ g_state * (V(STAGE3) - lag_mix);
        I(STAGE3) <+ g_state * ddt(V(STAGE3)) / (`M_TWO_PI * f_p3);
        V(INT, VSS) <+ soft_clip(V(STAGE3), int_low, int_high, out_soft);

        // OVERLOAD CATCHER
        I(VDD, SUM) <+ catch_g * catch_soft * softplus((catch_v - V(SUM, VSS)) / catch_soft);

        // SERVO
        I(CS) <+ servo_c * ddt(V(CS)) + servo_go * V(CS) + servo_gm * V(INT, VCM);
        V(VPLUS, VCM) <+ servo_k * V(CS);

        // OUTPUT AMPLIFIERS
        x1_target = V(VREF1, VSS) + x1_gain * V(VREF1, INT);
        I(X1_STATE) <+ g_state * (V(X1_STATE) - x1_target);
        I(X1_STATE) <+ g_state * ddt(V(X1_STATE)) / (`M_TWO_PI * x1_f3db);
        V(X1, VSS) <+ soft_clip(V(X1_STATE), x1_low, x1_high, out_soft);

        x8_target = V(VREF8, VSS) + x8_gain * V(VREF8, INT);
        I(X8_STATE) <+ g_state * (V(X8_STATE) - x8_target);
        I(X8_STATE) <+ g_state * ddt(V(X8_STATE)) / (`M_TWO_PI * x8_f3db);
        V(X8, VSS) <+ soft_clip(V(X8_STATE), x8_low, x8_high, out_soft);

        // BIAS INPUT
        I(IREF, VSS) <+ V(IREF, VSS) / r_iref;
    end
endmodule
