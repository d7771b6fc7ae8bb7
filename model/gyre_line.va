`include "disciplines.vams"

// logic level of a digital input against half the supply
`define BIT(pin) (0.5 * (1 + tanh((V(pin, vss) - 0.5 * V(vdd, vss)) / vlogic)))

// one inverting node: c dv/dt = I tanh((v_th - v_prev) / v_w), the pull-up and pull-down each fading at its rail
`define NODE(prev, node, ratio, cap) \
    I(node, vss) <+ ddt((cap) * V(node, vss)) \
        - (ratio) * (0.5 * (1 + tanh((vth - V(prev, vss)) / vw)) * iup * tanh(V(vdd, node) / vrail) \
        - 0.5 * (1 - tanh((vth - V(prev, vss)) / vw)) * idown * tanh(V(node, vss) / vrail));

// one cell of the chain, two inverting nodes with the same starvers
`define CELL(prev, inner, node, ratio) \
    `NODE(prev, inner, ratio, c) \
    `NODE(inner, node, ratio, c)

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

    // schmitt trip points on the last node, and its output
    parameter real vhigh = 0.65;
    parameter real vlow = 0.55;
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

    // the bias and state nodes carry dimensionless values through a small conductance
    parameter real gnorm = 1u from (0:inf);

    real code, scale, iup, idown, sense;

    analog begin
        // dac count, four times the current in the fast range
        code = 16 * `BIT(trim4) + 8 * `BIT(trim3) + 4 * `BIT(trim2) + 2 * `BIT(trim1) + `BIT(trim0);
        scale = (n0 + code + 0.5 * `BIT(trimh)) / nref * (1 + 3 * `BIT(range));

        // bias lines lag the dac by one time constant
        I(bias) <+ gnorm * (V(bias) - scale) + ddt(gnorm * tlag * V(bias));
        iup = ip20 * V(bias);
        idown = in20 * V(bias);

        // chain from in to tap 16, the selected path on the last node
        `CELL(in, x[1], n[1], r1)
        `CELL(n[1], x[2], n[2], r2)
        `CELL(n[2], x[3], n[3], r3)
        `CELL(n[3], x[4], n[4], r4)
        `CELL(n[4], x[5], n[5], r5)
        `CELL(n[5], x[6], n[6], r6)
        `CELL(n[6], x[7], n[7], r7)
        `CELL(n[7], x[8], n[8], r8)
        `CELL(n[8], x[9], n[9], r9)
        `CELL(n[9], x[10], n[10], r10)
        `CELL(n[10], x[11], n[11], r11)
        `CELL(n[11], x[12], n[12], r12)
        `CELL(n[12], x[13], n[13], r13)
        `CELL(n[13], x[14], n[14], r14)
        `CELL(n[14], x[15], n[15], r15)
        `CELL(n[15], x[16], n[16], r16)
        `CELL(n[16], x[17], n[17], r17)
        `CELL(n[17], x[18], n[18], r18)
        `CELL(n[18], x[19], n[19], r19)
        `NODE(n[19], x[20], r20, c)
        `NODE(x[20], n[20], r20, c + csel)

        // schmitt: the state's own level picks the trip point, which makes it bistable
        sense = 2 * V(state) - 1;
        I(state) <+ gnorm * (V(state) - 0.5 * (1 + tanh((V(n[20], vss) - 0.5 * (vhigh + vlow)
            + 0.5 * (vhigh - vlow) * sense) / vsharp))) + ddt(gnorm * tout * V(state));
        I(out, vss) <+ (V(out, vss) - V(state) * V(vdd, vss)) / rout;
    end
endmodule
