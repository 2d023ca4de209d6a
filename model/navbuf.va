`include "disciplines.vams"
`include "constants.vams"

// navbuf wake-up and settling in unity gain, for OpenVAF. The enable is
// sensed as a continuous voltage because OpenVAF has no event functions.

module navbuf_model(vdd, vss, en, vin, vout);
    inout vdd, vss, en, vin, vout;
    electrical vdd, vss, en, vin, vout;
    electrical charge, bias, bump, fall, mirror, stage1, stage2;

    // bias line after the preset, filled by the bias current alone, and the
    // recharge of the preset from the bias pin while parked
    parameter real tau_bias = 2e-9 from (0:inf);
    parameter real tau_fill = 100e-9 from (0:inf);
    parameter real tau_recharge = 50e-9 from (0:inf);
    // excess of the preset on the bias line, the kick of vout into it
    // through the sink, and the recovery of the bias line from both
    parameter real preset = 0.0;
    parameter real kick = 0.0;
    parameter real tau_kick = 30e-9 from (0:inf);
    // d ln(I) / d vbn of the tail and sink mirrors
    parameter real bias_slope = 0.0;
    // output error per volt on vbn, before the loop corrects it
    parameter real bias_gain = 0.0;
    // n1 from vdd to the turn-on of M6, at full tail current
    parameter real t_n1 = 20e-9 from (0:inf);
    // nd from vdd to the turn-on of the mirror, at half the tail current
    parameter real t_mirror = 10e-9 from (0:inf);
    // rising slew rate of vout, I5 over Cc, with vbn settled
    parameter real slew_rate = 70e6 from (0:inf);
    // unity-gain frequency of the first stage on Cc
    parameter real ugb = 40e6 from (0:inf);
    // second pole, M6 into n1 and the load
    parameter real fp2 = 70e6 from (0:inf);
    // settled vout = (1 + gain_error) vin + offset
    parameter real offset = 0.0;
    parameter real gain_error = 0.0;
    // parking of vout by the clamp and the string, and of the inner nodes
    parameter real tau_out = 50e-9 from (0:inf);
    parameter real tau_park = 2e-9 from (0:inf);
    // width of the enable threshold
    parameter real en_width = 0.02 from (0:inf);

    real enable, tail, on, wu, wp2, target, out, share, conducts, drive;

    analog begin
        wu = `M_TWO_PI * ugb;
        wp2 = `M_TWO_PI * fp2;

        // enable sensed against vdd/2
        enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / en_width));

        // preset charge, 1 when full, dumped onto the bias line at the edge
        I(charge) <+ tau_bias * ddt(V(charge)) + enable * V(charge)
                     - (1 - enable) * (1 - V(charge)) * tau_bias / tau_recharge;

        // bias line: 0 parked, 1 settled, and the kick in volts on vbn
        I(bias) <+ tau_bias * ddt(V(bias)) - enable * (V(charge) + (1 - V(bias)) * tau_bias / tau_fill)
                   + (1 - enable) * V(bias) * tau_bias / tau_park;
        I(bump) <+ tau_kick * ddt(V(bump)) + V(bump) - tau_kick * ddt(preset * V(bias) + kick * V(stage2));
        tail = V(bias) * exp(bias_slope * V(bump));

        // n1 fall, 1 where M6 turns on; the tail current discharges it
        on = 0.5 * (1 + tanh((V(fall) - 1) / 0.02));
        I(fall) <+ t_n1 * ddt(V(fall)) - enable * tail * (1 - on)
                   + (1 - enable) * V(fall) * t_n1 / tau_park;

        // pair share, +1 with the whole tail current in M2. the 1e-3 V/s floor
        // keeps it finite while the tail is off
        target = V(vin, vss) * (1 + gain_error) + offset;
        out = V(stage2) + enable * bias_gain * V(bump);
        share = tanh(wu * (target - out) / (tail * slew_rate + 1e-3));

        // nd, parked at vdd, discharged by M1 before the mirror conducts
        conducts = 0.5 * (1 + tanh((V(mirror) - 1) / 0.02));
        I(mirror) <+ t_mirror * ddt(V(mirror)) - enable * tail * (1 - share) * (1 - conducts)
                     + (1 - enable) * V(mirror) * t_mirror / tau_park;

        // first stage into Cc: M2 sinks from n1, the mirror sources what M1 takes
        drive = on * tail * slew_rate * ((1 + share) - conducts * (1 - share)) / 2;
        I(stage1) <+ ddt(V(stage1)) - drive + (1 - enable) * V(stage1) / tau_out;

        // second pole
        I(stage2) <+ ddt(V(stage2)) / wp2 + V(stage2) - V(stage1);

        V(vout, vss) <+ out;
    end
endmodule
