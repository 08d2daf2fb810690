// muster_edge: behavioural model of the demodulator, on the carrier's envelope (OpenVAF, hand-written).
//
// The model works on the envelope, not the carrier: its input amp is the carrier generator's peak
// (the benches' `amp` times the PIE record), in volts. Every parameter comes from block runs at the
// same corner (model/bench.py writes them for each run); the defaults below only let it compile.
//
//   detector   env_ss(A): the static curve of me_envdet, piecewise linear through the points
//              (a1, e1) .. (a8, e8) (the first n_pts are used; flat outside them);
//              the Rb Cc droop: x's mean, which sets how far the crests reach above the diode's
//              threshold, follows the amplitude only slowly, so a change of amplitude first moves
//              the target by s_fast of itself and then settles to the static curve as A_s follows A:
//                d A_s/dt = (amp - A_s) / tau_b,   target = env_ss(A_s) + s_fast (amp - A_s);
//              d env/dt = (target - env) / tau, with tau = tau_att while env rises toward the
//              target (the diode conducts at the crests) and tau = tau_dec while it falls (R1 C_env
//              discharges);
//   low-pass   d (avg - k_ft env)/dt = (env - avg) / tau_lpf  (me_lpf, R2 C2; k_ft is the share of
//              env's fast moves that reaches avg through the comparator's input pair, gate to tail
//              to gate, as a capacitive divider with C2);
//   comparator tau_1 dvf/dt = vin - vf,  vin = env - avg + vn  (the input stage's pole: its load
//              nodes settle slowly at the nanoamp tail, so the decision time falls only slowly
//              with the overdrive);
//              tau_c dx/dt = tanh(g (vf - vos + vh/2 x)) - x, a continuous bistable state x in
//              (-1, 1): high (x near +1) while env is above avg; trip points vos +- about vh/2
//              (the fit sets vh so that they are the measured ones); while preset is on (pd, or
//              arm low) the state is pulled to the data-high side;
//   output     cmp = vdd (1 + tanh(k_out x)) / 2, an inverter-like output;
//   glue       data = cmp OR pd OR NOT rel, valid = rel AND NOT pd (me_clamp; bg is taken as high:
//              the model has no reference), as continuous functions of the logic levels.
// No events: no cross, timer, transition, idtmod or absdelay (OpenVAF is continuous-time only).
// vn is the comparator's input-referred noise, a seeded source in the bench (from .noise).
// The state nodes as, env, avg, vf and xs carry a scaled "current" cs (dv/dt) so that their equations are
// well conditioned at ngspice's absolute tolerances.

`include "disciplines.vams"

module me_model(amp, vn, pd, arm, rel, env, avg, cmp, data, valid, xs, as, vf);
    input amp, vn, pd, arm, rel;
    output env, avg, cmp, data, valid, xs, as, vf;
    electrical amp, vn, pd, arm, rel, env, avg, cmp, data, valid, xs, as, vf;

    parameter real vdd = 1.8 from (0:inf);
    parameter integer n_pts = 2 from [2:8];
    parameter real a1 = 0.0;
    parameter real a2 = 0.4;
    parameter real a3 = 1.0;
    parameter real a4 = 1.1;
    parameter real a5 = 1.2;
    parameter real a6 = 1.3;
    parameter real a7 = 1.4;
    parameter real a8 = 1.5;
    parameter real e1 = 0.05;
    parameter real e2 = 0.2;
    parameter real e3 = 0.2;
    parameter real e4 = 0.2;
    parameter real e5 = 0.2;
    parameter real e6 = 0.2;
    parameter real e7 = 0.2;
    parameter real e8 = 0.2;
    parameter real s_fast = 0.5 from [0:inf);
    parameter real tau_b = 100e-9 from (0:inf);
    parameter real tau_att = 50e-9 from (0:inf);
    parameter real tau_dec = 100e-9 from (0:inf);
    parameter real tau_lpf = 0.92e-6 from (0:inf);
    parameter real k_ft = 0.0 from [0:1);
    parameter real vos = 0.0;
    parameter real vh = 0.03 from (0:inf);
    parameter real g = 300.0 from (0:inf);
    parameter real tau_1 = 300e-9 from (0:inf);
    parameter real tau_c = 20e-9 from (0:inf);
    parameter real k_out = 6.0 from (0:inf);
    parameter real v_sw = 1e-3 from (0:inf);   // smoothing of the attack/decay switch, V
    parameter real cs = 1e-12 from (0:inf);    // state scale

    real a, asl, tgt, ess, de, tau, vin, x, c, p, r, m, pre, d, v;

    // logic level of a node as a continuous share 0..1 (threshold vdd/2, 5% of vdd wide)
    analog function real level;
        input vv, vsup;
        real vv, vsup;
        level = 0.5 * (1 + tanh((vv - vsup / 2) / (0.05 * vsup)));
    endfunction

    analog begin
        a = V(amp);
        // the droop's slow amplitude A_s (node as)
        I(as) <+ cs * ddt(V(as)) - cs * (a - V(as)) / tau_b;

        // detector's static curve at A_s, piecewise linear, flat outside the measured points
        asl = V(as);
        ess = e1;
        if (asl > a1) ess = e1 + (e2 - e1) * (min(asl, a2) - a1) / (a2 - a1);
        if (n_pts >= 3 && asl > a2) ess = e2 + (e3 - e2) * (min(asl, a3) - a2) / (a3 - a2);
        if (n_pts >= 4 && asl > a3) ess = e3 + (e4 - e3) * (min(asl, a4) - a3) / (a4 - a3);
        if (n_pts >= 5 && asl > a4) ess = e4 + (e5 - e4) * (min(asl, a5) - a4) / (a5 - a4);
        if (n_pts >= 6 && asl > a5) ess = e5 + (e6 - e5) * (min(asl, a6) - a5) / (a6 - a5);
        if (n_pts >= 7 && asl > a6) ess = e6 + (e7 - e6) * (min(asl, a7) - a6) / (a7 - a6);
        if (n_pts >= 8 && asl > a7) ess = e7 + (e8 - e7) * (min(asl, a8) - a7) / (a8 - a7);
        tgt = ess + s_fast * (a - asl);

        // detector dynamics: attack while env is below the target, decay while above
        de = tgt - V(env);
        tau = tau_dec + (tau_att - tau_dec) * 0.5 * (1 + tanh(de / v_sw));
        I(env) <+ cs * ddt(V(env)) - cs * de / tau;

        // low-pass
        I(avg) <+ cs * ddt(V(avg) - k_ft * V(env)) - cs * (V(env) - V(avg)) / tau_lpf;

        // comparator: bistable state, preset to the data-high side by pd or arm low
        p = level(V(pd), vdd);
        m = level(V(arm), vdd);
        r = level(V(rel), vdd);
        pre = 1 - (1 - p) * m;
        vin = V(env) - V(avg) + V(vn);
        I(vf) <+ cs * ddt(V(vf)) - cs * (vin - V(vf)) / tau_1;
        x = V(xs);
        I(xs) <+ cs * tau_c * ddt(x) - cs * ((1 - pre) * (tanh(g * (V(vf) - vos + vh / 2 * x)) - x) + pre * (1 - x));

        // inverter-like output and the glue
        c = 0.5 * (1 + tanh(k_out * x));
        d = 1 - (1 - c) * (1 - p) * r;
        v = r * (1 - p);
        V(cmp) <+ vdd * c;
        V(data) <+ vdd * d;
        V(valid) <+ vdd * v;
    end
endmodule
