`include "disciplines.vams"
`include "constants.vams"

// navbuf wake-up and settling in unity gain, for OpenVAF. The enable is
// sensed as a continuous voltage because OpenVAF has no event functions.

module navbuf_model(vdd, vss, en, vin, vout);
    inout vdd, vss, en, vin, vout;
    electrical vdd, vss, en, vin, vout;
    electrical charge, bias, fall, mirror, load, stage1, stage2;

    // preset: dump onto the bias line, and recharge from the bias pin while parked
    parameter real tau_bias = 2e-9 from (0:inf);
    parameter real tau_recharge = 30e-9 from (0:inf);
    // level at which a full preset lands the bias line, as a share of its working level
    parameter real land = 1.0 from (0:inf);
    // approach of the bias line to its working level through the bias diode
    parameter real tau_fill = 30e-9 from (0:inf);
    // rise of the bias line, as a share of its level, while the sink's drain
    // leaves vss with vout, and the swing of vout over which that happens
    parameter real kick = 0.0;
    parameter real kick_swing = 0.1 from (0:inf);
    // working level of the bias line and d ln(I) / d vbn of the tail mirror
    parameter real vbn = 0.4 from (0:inf);
    parameter real bias_slope = 10.0 from [0:inf);
    // n1 from vdd to the turn-on of M6, at full tail current
    parameter real t_n1 = 20e-9 from (0:inf);
    // nd from vdd to the turn-on of the mirror, at half the tail current, and
    // the current of the bleeder on nd as a share of that half
    parameter real t_mirror = 10e-9 from (0:inf);
    parameter real bleed = 0.0 from [0:inf);
    // pole of the conducting mirror, its gates on nd against gm3
    parameter real tau_mirror = 2e-9 from (0:inf);
    // rising slew rate of vout, I5 over Cc, at the working tail current
    parameter real slew_rate = 70e6 from (0:inf);
    // unity-gain frequency of the first stage on Cc
    parameter real ugb = 40e6 from (0:inf);
    // second pole, M6 into n1 and the load
    parameter real fp2 = 70e6 from (0:inf);
    // settled vout = (1 + gain_error) vin + offset
    parameter real offset = 0.0;
    parameter real gain_error = 0.0;
    // parking of vout by the clamp and the string, and of vbn, nd and n1 by their switches
    parameter real tau_out = 50e-9 from (0:inf);
    parameter real park_bias = 5e-9 from (0:inf);
    parameter real park_nd = 10e-9 from (0:inf);
    parameter real park_n1 = 30e-9 from (0:inf);
    // width of the enable threshold
    parameter real en_width = 0.02 from (0:inf);

    real enable, tail, on, wu, wp2, target, share, conducts, drive;

    analog begin
        wu = `M_TWO_PI * ugb;
        wp2 = `M_TWO_PI * fp2;

        // enable sensed against vdd/2
        enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / en_width));

        // preset charge, 1 when full
        I(charge) <+ tau_bias * ddt(V(charge)) + enable * V(charge)
                     - (1 - enable) * (1 - V(charge)) * tau_bias / tau_recharge;

        // bias line, 0 parked and 1 at its working level
        I(bias) <+ ddt(V(bias)) - enable * (land * V(charge) / tau_bias + (1 - V(bias)) / tau_fill)
                   - kick * ddt(tanh(V(stage2) / kick_swing))
                   + (1 - enable) * V(bias) / park_bias;
        tail = exp(bias_slope * vbn * (V(bias) - 1));

        // n1 fall, 1 where M6 turns on; the tail current discharges it
        on = 0.5 * (1 + tanh((V(fall) - 1) / 0.02));
        I(fall) <+ t_n1 * ddt(V(fall)) - enable * tail * (1 - on)
                   + (1 - enable) * V(fall) * t_n1 / park_n1;

        // pair share, +1 with the whole tail current in M2. the 1e-3 V/s floor
        // keeps it finite while the tail is off
        target = V(vin, vss) * (1 + gain_error) + offset;
        share = tanh(wu * (target - V(stage2)) / (tail * slew_rate + 1e-3));

        // nd, parked at vdd, discharged by M1 and the bleeder before the mirror conducts
        conducts = 0.5 * (1 + tanh((V(mirror) - 1) / 0.02));
        I(mirror) <+ t_mirror * ddt(V(mirror)) - enable * tail * (1 - share + bleed) * (1 - conducts)
                     + (1 - enable) * V(mirror) * t_mirror / park_nd;

        // M4 current as a share of the tail, following M1 through the mirror's pole
        I(load) <+ tau_mirror * ddt(V(load)) + V(load) - conducts * tail * (1 - share) / 2;

        // first stage into Cc: M2 sinks from n1, M4 sources into it
        drive = on * slew_rate * (tail * (1 + share) / 2 - V(load));
        I(stage1) <+ ddt(V(stage1)) - drive + (1 - enable) * V(stage1) / tau_out;

        // second pole
        I(stage2) <+ ddt(V(stage2)) / wp2 + V(stage2) - V(stage1);

        V(vout, vss) <+ V(stage2);
    end
endmodule
