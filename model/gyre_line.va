`include "disciplines.vams"

// logic level of a digital input against half the supply
`define BIT(pin) (0.5 * (1 + tanh((V(pin, vss) - 0.5 * V(vdd, vss)) / vlogic)))

// a parameter of the fast range, or the slow range's where it is not given
`define RANGED(slow, fast) ((fast) > 0 ? (slow) + fast_level * ((fast) - (slow)) : (slow))

// a trip point from its value at the fitted count and, where given, at the counts of codes 0 and 31
`define TRIP(fitted, at0, at31) \
    (count < fit_count ? ((at0) > 0 ? (fitted) + ((at0) - (fitted)) * (fit_count - count) / (fit_count - 0.5) \
        : (fitted)) : ((at31) > 0 ? (fitted) + ((at31) - (fitted)) * (count - fit_count) / (31.5 - fit_count) \
        : (fitted)))

// one inverting node: c dv/dt = I tanh((v_th - v_prev) / v_w), the pull-up and pull-down each fading at its rail
`define NODE(prev, node, ratio, cap) \
    I(node, vss) <+ ddt((cap) * V(node, vss)) \
        - (ratio) * (0.5 * (1 + tanh((vth - V(prev, vss)) / width)) * iup * tanh(V(vdd, node) / vrail) \
        - 0.5 * (1 - tanh((vth - V(prev, vss)) / width)) * idown * tanh(V(node, vss) / vrail));

// one cell of the chain, two inverting nodes with the same starvers
`define CELL(prev, inner, node, ratio, ratio_fast) \
    `NODE(prev, inner, `RANGED(ratio, ratio_fast), c) \
    `NODE(inner, node, `RANGED(ratio, ratio_fast), c)

module gyre_line(in, out, trim4, trim3, trim2, trim1, trim0, trimh, range, vdd, vss);
    inout in, out, trim4, trim3, trim2, trim1, trim0, trimh, range, vdd, vss;
    electrical in, out, trim4, trim3, trim2, trim1, trim0, trimh, range, vdd, vss;
    electrical [1:20] x;
    electrical [1:20] n;
    electrical bias, state;

    // node and selected path
    parameter real c = 11f from (0:inf);
    parameter real csel = 11f from [0:inf);

    // c20 pull-up and pull-down currents at the reference count, slow range
    parameter real ip20 = 20n from (0:inf);
    parameter real in20 = 20n from (0:inf);

    // dac
    parameter real n0 = 40;
    parameter real nref = 52 from (0:inf);
    parameter real tlag = 23u from (0:inf);

    // inverter switching
    parameter real vth = 0.6;
    parameter real vw = 0.05 from (0:inf);
    parameter real vrail = 0.01 from (0:inf);
    parameter real vlogic = 0.02 from (0:inf);

    // schmitt trip points on the last node at the fitted count, and at codes 0 and 31 where given, since the
    // starved input stage moves them with the bias; its output
    parameter real vhigh = 0.65;
    parameter real vlow = 0.55;
    parameter real count_fit = 12.5 from (0.5:31.5);
    parameter real vhigh0 = 0 from [0:inf);
    parameter real vlow0 = 0 from [0:inf);
    parameter real vhigh31 = 0 from [0:inf);
    parameter real vlow31 = 0 from [0:inf);
    parameter real vsharp = 0.005 from (0:inf);
    parameter real tout = 0.5n from (0:inf);
    parameter real rout = 1k from (0:inf);

    // cell current over c20's
    parameter real r1 = 12.67 from (0:inf);
    parameter real r2 = 12.67 from (0:inf);
    parameter real r3 = 12.67 from (0:inf);
    parameter real r4 = 12.67 from (0:inf);
    parameter real r5 = 16.0 from (0:inf);
    parameter real r6 = 9.86 from (0:inf);
    parameter real r7 = 7.67 from (0:inf);
    parameter real r8 = 6.53 from (0:inf);
    parameter real r9 = 5.67 from (0:inf);
    parameter real r10 = 4.9 from (0:inf);
    parameter real r11 = 4.29 from (0:inf);
    parameter real r12 = 3.67 from (0:inf);
    parameter real r13 = 3.2 from (0:inf);
    parameter real r14 = 2.72 from (0:inf);
    parameter real r15 = 2.33 from (0:inf);
    parameter real r16 = 2.0 from (0:inf);
    parameter real r17 = 1.67 from (0:inf);
    parameter real r18 = 1.42 from (0:inf);
    parameter real r19 = 1.2 from (0:inf);
    parameter real r20 = 1.0 from (0:inf);

    // the fast range's own fit, where given: current over the slow range's at the same code, and the
    // parameters above
    parameter real gain_fast = 4 from (0:inf);
    parameter real csel_fast = 0 from [0:inf);
    parameter real vw_fast = 0 from [0:inf);
    parameter real vhigh_fast = 0 from [0:inf);
    parameter real vlow_fast = 0 from [0:inf);
    parameter real count_fit_fast = 0 from [0:31.5);
    parameter real vhigh0_fast = 0 from [0:inf);
    parameter real vlow0_fast = 0 from [0:inf);
    parameter real vhigh31_fast = 0 from [0:inf);
    parameter real vlow31_fast = 0 from [0:inf);
    parameter real r1_fast = 0 from [0:inf);
    parameter real r2_fast = 0 from [0:inf);
    parameter real r3_fast = 0 from [0:inf);
    parameter real r4_fast = 0 from [0:inf);
    parameter real r5_fast = 0 from [0:inf);
    parameter real r6_fast = 0 from [0:inf);
    parameter real r7_fast = 0 from [0:inf);
    parameter real r8_fast = 0 from [0:inf);
    parameter real r9_fast = 0 from [0:inf);
    parameter real r10_fast = 0 from [0:inf);
    parameter real r11_fast = 0 from [0:inf);
    parameter real r12_fast = 0 from [0:inf);
    parameter real r13_fast = 0 from [0:inf);
    parameter real r14_fast = 0 from [0:inf);
    parameter real r15_fast = 0 from [0:inf);
    parameter real r16_fast = 0 from [0:inf);
    parameter real r17_fast = 0 from [0:inf);
    parameter real r18_fast = 0 from [0:inf);
    parameter real r19_fast = 0 from [0:inf);
    parameter real r20_fast = 0 from [0:inf);

    // the bias and state nodes carry dimensionless values through a small conductance
    parameter real gnorm = 1u from (0:inf);

    real code, count, fit_count, fast_level, scale, iup, idown, width, high, low, sense;

    analog begin
        // dac count, and the fast range's gain
        code = 16 * `BIT(trim4) + 8 * `BIT(trim3) + 4 * `BIT(trim2) + 2 * `BIT(trim1) + `BIT(trim0);
        fast_level = `BIT(range);
        scale = (n0 + code + 0.5 * `BIT(trimh)) / nref * (1 + (gain_fast - 1) * fast_level);
        width = `RANGED(vw, vw_fast);
        count = code + 0.5 * `BIT(trimh);
        fit_count = `RANGED(count_fit, count_fit_fast);
        high = `TRIP(`RANGED(vhigh, vhigh_fast), `RANGED(vhigh0, vhigh0_fast), `RANGED(vhigh31, vhigh31_fast));
        low = `TRIP(`RANGED(vlow, vlow_fast), `RANGED(vlow0, vlow0_fast), `RANGED(vlow31, vlow31_fast));

        // bias lines lag the dac by one time constant
        I(bias) <+ gnorm * (V(bias) - scale) + ddt(gnorm * tlag * V(bias));
        iup = ip20 * V(bias);
        idown = in20 * V(bias);

        // chain from in to tap 16, the selected path on the last node
        `CELL(in, x[1], n[1], r1, r1_fast)
        `CELL(n[1], x[2], n[2], r2, r2_fast)
        `CELL(n[2], x[3], n[3], r3, r3_fast)
        `CELL(n[3], x[4], n[4], r4, r4_fast)
        `CELL(n[4], x[5], n[5], r5, r5_fast)
        `CELL(n[5], x[6], n[6], r6, r6_fast)
        `CELL(n[6], x[7], n[7], r7, r7_fast)
        `CELL(n[7], x[8], n[8], r8, r8_fast)
        `CELL(n[8], x[9], n[9], r9, r9_fast)
        `CELL(n[9], x[10], n[10], r10, r10_fast)
        `CELL(n[10], x[11], n[11], r11, r11_fast)
        `CELL(n[11], x[12], n[12], r12, r12_fast)
        `CELL(n[12], x[13], n[13], r13, r13_fast)
        `CELL(n[13], x[14], n[14], r14, r14_fast)
        `CELL(n[14], x[15], n[15], r15, r15_fast)
        `CELL(n[15], x[16], n[16], r16, r16_fast)
        `CELL(n[16], x[17], n[17], r17, r17_fast)
        `CELL(n[17], x[18], n[18], r18, r18_fast)
        `CELL(n[18], x[19], n[19], r19, r19_fast)
        `NODE(n[19], x[20], `RANGED(r20, r20_fast), c)
        `NODE(x[20], n[20], `RANGED(r20, r20_fast), c + `RANGED(csel, csel_fast))

        // schmitt: the state's own level picks the trip point, which makes it bistable
        sense = 2 * V(state) - 1;
        I(state) <+ gnorm * (V(state) - 0.5 * (1 + tanh((V(n[20], vss) - 0.5 * (high + low)
            + 0.5 * (high - low) * sense) / vsharp))) + ddt(gnorm * tout * V(state));
        I(out, vss) <+ (V(out, vss) - V(state) * V(vdd, vss)) / rout;
    end
endmodule
