// Behavioural model of the Daymux observation port, fitted by model/fit.py.
`include "disciplines.vams"
`include "constants.vams"

module daymux(in0, in1, in2, in3, sel0, sel1, en, mode, ibias, pad, vdd, vss);
    inout in0, in1, in2, in3, sel0, sel1, en, mode, ibias, pad, vdd, vss;
    electrical in0, in1, in2, in3, sel0, sel1, en, mode, ibias, pad, vdd, vss;
    electrical n1, n2, n3, fb, state, lag0, lag1, lag2, lag3;

    // FITTED, EACH MODE
    parameter real a0_fast = 2000 from (1:inf);                 // DC loop gain
    parameter real a0_slow = 3000 from (1:inf);
    parameter real p1_fast = 10e3 from (0:inf);                 // first pole, Hz
    parameter real p1_slow = 2e3 from (0:inf);
    parameter real p2_fast = 200e6 from (0:inf);                // natural frequency of the pole pair above f_u, Hz
    parameter real p2_slow = 20e6 from (0:inf);
    parameter real q2_fast = 0.6 from (0:inf);                  // Q of that pair, below 0.5 for two real poles
    parameter real q2_slow = 0.9 from (0:inf);
    parameter real z1_fast = 100e6 from (0:inf);                // left-half-plane zero, Hz
    parameter real z1_slow = 15e6 from (0:inf);
    parameter real sr_up_fast = 15e6 from (0:inf);              // V/s
    parameter real sr_up_slow = 1.5e6 from (0:inf);
    parameter real sr_down_fast = 40e6 from (0:inf);
    parameter real sr_down_slow = 5e6 from (0:inf);
    parameter real swing_low_fast = 0.09;                       // V
    parameter real swing_low_slow = 0.04;
    parameter real swing_high_fast = 3.0;
    parameter real swing_high_slow = 3.0;
    parameter real vos_fast = 0;                                // V, at the input
    parameter real vos_slow = 0;
    parameter real tau_wake_fast = 30e-9 from (0:inf);          // s
    parameter real tau_wake_slow = 300e-9 from (0:inf);
    parameter real tau_off_fast = 10e-9 from (0:inf);           // s
    parameter real tau_off_slow = 10e-9 from (0:inf);
    parameter real vwind_fast = 0.02 from (0:inf);              // V, lead of n1 over n3 while the output slews up
    parameter real vwind_slow = 0.03 from (0:inf);

    // FITTED, SHARED
    parameter real rsil = 100 from (0:inf);                     // ohm, out to pad
    parameter real rpd = 300 from (0:inf);                      // ohm, powered-down pull-down
    parameter real tsel = 30e-9 from (0:inf);                   // s, SEL to the new gate
    parameter real cfit = 20e-12 from (0:inf);                  // F, tester capacitance of the fit
    parameter real cout = 0 from [0:inf);                       // F, output capacitance besides the tester's

    // LOAD
    parameter real cload = 20e-12 from (0:inf);                 // F, tester capacitance on the pad

    // FIXED
    parameter real vctl = 3.3;                                  // control high level
    parameter real vlogic = 0.1 from (0:inf);                   // logistic width of the control inputs
    parameter real vsoft = 0.01 from (0:inf);                   // knee of the swing clamp
    parameter real rbias = 90e3 from (0:inf);                   // ibias load, 0.9 V at 10 uA
    parameter real rout = 0.1 from (0:inf);                     // output stage, closed loop
    parameter real c1 = 1e-12 from (0:inf);                     // scale of the internal nodes
    parameter real rpark = 1e3 from (0:inf);                    // n1 to vss while powered down
    parameter real gwind = 0.1 from (0:inf);                    // holds n1 to n2 + vwind
    parameter real vknee = 0.5e-3 from (0:inf);                 // knee of that hold, far below vwind
    parameter real wgate = 0.02 from (0:inf);                   // logistic width of a gate in its lagged weight

    real s0, s1, m, e, b, vin, verr, tau;
    real a0, p1, p2, q2, z1, sr_up, sr_down, swing_low, swing_high, vos, tau_wake, tau_off, vwind;
    real load, d0, d1, d2, d3, on0, on1, on2, on3;
    real gm1, r1, i1, lead, wound, w2, rate, linear, lifted, drive;

    analog begin
        // CONTROL LEVELS
        s0 = 0.5 * (1 + tanh((V(sel0, vss) - vctl / 2) / vlogic));
        s1 = 0.5 * (1 + tanh((V(sel1, vss) - vctl / 2) / vlogic));
        m = 0.5 * (1 + tanh((V(mode, vss) - vctl / 2) / vlogic));
        e = 0.5 * (1 + tanh((V(en, vss) - vctl / 2) / vlogic));

        // MODE BLEND
        a0 = m * a0_fast + (1 - m) * a0_slow;
        p1 = m * p1_fast + (1 - m) * p1_slow;
        p2 = m * p2_fast + (1 - m) * p2_slow;
        q2 = m * q2_fast + (1 - m) * q2_slow;
        z1 = m * z1_fast + (1 - m) * z1_slow;
        sr_up = m * sr_up_fast + (1 - m) * sr_up_slow;
        sr_down = m * sr_down_fast + (1 - m) * sr_down_slow;
        swing_low = m * swing_low_fast + (1 - m) * swing_low_slow;
        swing_high = m * swing_high_fast + (1 - m) * swing_high_slow;
        vos = m * vos_fast + (1 - m) * vos_slow;
        tau_wake = m * tau_wake_fast + (1 - m) * tau_wake_slow;
        tau_off = m * tau_off_fast + (1 - m) * tau_off_slow;
        vwind = m * vwind_fast + (1 - m) * vwind_slow;

        // LOAD
        // The pair's natural frequency squared and its damping term both go as the output's
        // capacitance, and the output source's current charges all of it. The zero stays put.
        load = (cfit + cout) / (cload + cout);
        p2 = p2 * sqrt(load);
        q2 = q2 * sqrt(load);
        sr_up = sr_up * load;

        // CHANNEL SELECT
        // Each decoded weight passes a lag, and its gate switches as the lagged weight crosses one
        // half, tsel after the decode.
        d0 = (1 - s1) * (1 - s0);
        d1 = (1 - s1) * s0;
        d2 = s1 * (1 - s0);
        d3 = s1 * s0;
        I(lag0, vss) <+ c1 * ln(2) * (V(lag0, vss) - d0) / tsel + c1 * ddt(V(lag0, vss));
        I(lag1, vss) <+ c1 * ln(2) * (V(lag1, vss) - d1) / tsel + c1 * ddt(V(lag1, vss));
        I(lag2, vss) <+ c1 * ln(2) * (V(lag2, vss) - d2) / tsel + c1 * ddt(V(lag2, vss));
        I(lag3, vss) <+ c1 * ln(2) * (V(lag3, vss) - d3) / tsel + c1 * ddt(V(lag3, vss));
        on0 = 0.5 * (1 + tanh((V(lag0, vss) - 0.5) / wgate));
        on1 = 0.5 * (1 + tanh((V(lag1, vss) - 0.5) / wgate));
        on2 = 0.5 * (1 + tanh((V(lag2, vss) - 0.5) / wgate));
        on3 = 0.5 * (1 + tanh((V(lag3, vss) - 0.5) / wgate));
        // The floor keeps the sum finite while the solver starts from zero weights.
        vin = (on0 * V(in0, vss) + on1 * V(in1, vss) + on2 * V(in2, vss) + on3 * V(in3, vss))
            / (on0 + on1 + on2 + on3 + 1e-9);

        // BIAS STATE
        // The lag follows EN at the power-down time when EN is low and at the wake time when high.
        tau = tau_off + e * (tau_wake - tau_off);
        I(state, vss) <+ c1 * (V(state, vss) - e) / tau + c1 * ddt(V(state, vss));
        b = V(state, vss);

        // FIRST STAGE
        // Its tail current into Cc sets the falling slew rate, and limits it both ways.
        gm1 = `M_TWO_PI * a0 * p1 * c1;
        r1 = a0 / gm1;
        verr = vin + vos - V(fb, vss);
        i1 = b * sr_down * c1 * tanh(gm1 * verr / (sr_down * c1));
        I(n1, vss) <+ -i1 + V(n1, vss) / r1 + c1 * ddt(V(n1, vss));             // pole p1
        I(n1, vss) <+ (1 - b) * V(n1, vss) / rpark;

        // WINDUP
        // While the output slews up, n1 runs ahead of it by at most vwind, as x is held by its rail.
        lead = (V(n1, vss) - V(n3, vss) - vwind) / vknee;
        wound = (lead > 0) ? lead + ln(1 + exp(-lead)) : ln(1 + exp(lead));
        I(n1, vss) <+ gwind * vknee * wound;

        // SECOND STAGE
        // n3 follows n1 through the pole pair, and n2 is the slope of n3 over w2. The output source's
        // current into the load limits the rising slope, and the zero adds the slope over its frequency.
        w2 = `M_TWO_PI * p2;
        rate = w2 * V(n2, vss);
        rate = (rate > 0) ? sr_up * tanh(rate / sr_up) : rate;
        I(n2, vss) <+ c1 * w2 * (V(n3, vss) - V(n1, vss) + V(n2, vss) / q2) + c1 * ddt(V(n2, vss));  // pair p2, q2
        I(n3, vss) <+ -c1 * rate + c1 * ddt(V(n3, vss));
        linear = V(n3, vss) + rate / (`M_TWO_PI * z1);                           // zero z1

        // SWING
        lifted = 0.5 * (linear + swing_low + sqrt(pow(linear - swing_low, 2) + vsoft * vsoft));
        drive = 0.5 * (lifted + swing_high - sqrt(pow(lifted - swing_high, 2) + vsoft * vsoft));

        // OUTPUT
        I(fb, vss) <+ b * (V(fb, vss) - drive) / rout;
        I(fb, vss) <+ (1 - b) * V(fb, vss) / rpd;
        I(fb, pad) <+ V(fb, pad) / rsil;

        // BIAS PIN
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
