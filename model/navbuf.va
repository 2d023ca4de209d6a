`include "disciplines.vams"
`include "constants.vams"

// navbuf wake-up and settling in unity gain, for OpenVAF. The enable is
// sensed as a continuous voltage because OpenVAF has no event functions.

module navbuf_model(vdd, vss, en, vin, vout);
    inout vdd, vss, en, vin, vout;
    electrical vdd, vss, en, vin, vout;
    electrical gate, pin, charge, fall, mirror, load, stage1, stage2;

    // delay of the enable buffer to the switches, rising and falling, and of
    // the park of vout by the clamp and the header, falling
    parameter real delay_on = 1e-9 from (0:inf);
    parameter real delay_off = 5e-9 from (0:inf);
    parameter real delay_out = 7e-9 from (0:inf);
    // working level of the bias line, and ln(I) of its mirrors against vbn as
    // a quadratic about it, slope and curvature
    parameter real vbn = 0.4 from (0:inf);
    parameter real bias_slope = 10.0 from [0:inf);
    parameter real bias_curve = 0.0;
    // preset on the bias pin against the bias line: the pin's share of their
    // capacitance, the time constant of the isolation switch between them,
    // and the slope of the bias diode's current above the line's level
    parameter real share = 0.3 from (0:1);
    parameter real tau_bias = 2e-9 from (0:inf);
    parameter real diode_slope = 0.2 from (0:inf);
    // fall of the line's capacitance, as a share, as the sink's drain follows
    // vout out of vss, and the swing of vout over which that happens
    parameter real kick = 0.0 from [0:1);
    parameter real kick_swing = 0.1 from (0:inf);
    // the outside source's current into the pin as its slope there, and the
    // voltage below vdd over which the source runs out of headroom
    parameter real recharge = 20e6 from (0:inf);
    parameter real recharge_knee = 0.1 from (0:inf);
    // n1 from vdd to the turn-on of M6 at full tail current, where M6 overtakes
    // the pull of Cc on vout, its park, and the pull of vout's fall on it
    // through Cc while parked, per volt
    parameter real t_n1 = 20e-9 from (0:inf);
    // n1's working level in the same measure, 1 at the turn-on of M6
    parameter real n1_working = 1.2 from [1:inf);
    parameter real park_n1 = 30e-9 from (0:inf);
    parameter real n1_coupling = 0.0;
    // share of nd's fall from vdd to its working level at which the mirror
    // conducts, the time in which half the tail current takes nd through its
    // whole fall, and the current of the bleeder on nd as a share of that half
    parameter real mirror_share = 0.75 from (0:1);
    parameter real t_mirror = 10e-9 from (0:inf);
    parameter real bleed = 0.0 from [0:inf);
    // pull of n1's fall on nd through M4's gate-drain capacitance, in the
    // units of the two states
    parameter real mirror_coupling = 0.0;
    // pole of the conducting mirror, its gates on nd against gm3
    parameter real tau_mirror = 2e-9 from (0:inf);
    // rising slew rate of vout, I5 over Cc, at the working tail current
    parameter real slew_rate = 70e6 from (0:inf);
    // unity-gain frequency of the first stage on Cc and its d ln / d ln(I),
    // near 1 in weak inversion and 0.5 in strong, and the second pole, M6
    // into n1 and the load, both taken at the bench's load
    parameter real ugb = 40e6 from (0:inf);
    parameter real ugb_slope = 0.7 from [0:inf);
    parameter real fp2 = 70e6 from (0:inf);
    // settled vout = (1 + gain_error) vin + offset
    parameter real offset = 0.0;
    parameter real gain_error = 0.0;
    // parking of vout by the clamp and the string, of vbn and nd by their switches
    parameter real tau_out = 15e-9 from (0:inf);
    parameter real park_bias = 2e-9 from (0:inf);
    parameter real park_nd = 5e-9 from (0:inf);
    // width of the enable threshold
    parameter real en_width = 0.02 from (0:inf);

    real enable, awake, held, supply, settled, loads, line, shared, source, tail, on, wu, wp2, target, pair, net;
    real conducts, drive;

    analog begin
        wu = `M_TWO_PI * ugb;
        wp2 = `M_TWO_PI * fp2;
        supply = V(vdd, vss);

        // enable sensed against vdd/2, then delayed by a first-order lag and a
        // threshold, rising with delay_on and falling with delay_off
        enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / en_width));
        I(gate) <+ ddt(V(gate)) - (enable - V(gate)) * `M_LN2 * (enable / delay_on + (1 - enable) / delay_off);
        awake = 0.5 * (1 + tanh((V(gate) - 0.5) / 0.02));
        // the clamp and the header follow the same lag at a threshold that
        // the lag passes delay_out after en falls
        held = 0.5 * (1 + tanh((V(gate) - pow(2, -delay_out / delay_off)) / 0.02));

        // bias pin in volts and the line's charge, both over the capacitance
        // of the two. awake, the switch shares the charge, the diode draws
        // from the pin and the sink's gates load the line less as vout rises;
        // parked, the line is pulled to vss and the source recharges the pin
        loads = (1 - share) * (1 - awake * kick * tanh(V(stage2) / kick_swing));
        line = V(charge) / loads;
        shared = awake * share * (1 - share) * (V(pin) - line) / tau_bias;
        source = recharge * (tanh((supply - V(pin)) / recharge_knee)
                 - awake * tanh((supply - vbn) / recharge_knee) * limexp((V(pin) - vbn) / diode_slope));
        I(pin) <+ share * ddt(V(pin)) + shared - share * source;
        I(charge) <+ ddt(V(charge)) - shared + (1 - awake) * V(charge) / park_bias;
        tail = exp(bias_slope * (line - vbn) + bias_curve * (line - vbn) * (line - vbn));

        // pair share, +1 with the whole tail current in M2, whose gm follows the
        // tail. the 1e-3 V/s floor keeps it finite while the tail is off
        target = V(vin, vss) * (1 + gain_error) + offset;
        pair = tanh(wu * pow(tail, ugb_slope) * (target - V(stage2)) / (tail * slew_rate + 1e-3));

        // n1 fall, 0 parked at vdd, 1 where M6 turns on and n1_working at its
        // working level, driven by what M2 sinks beyond M4's current, taken
        // smoothly as not below zero. parked, the switch pulls n1 up while
        // vout's fall pulls it down through Cc
        on = 0.5 * (1 + tanh((V(fall) - 1) / 0.02));
        net = tail * (1 + pair) / 2 - V(load);
        net = 0.5 * (net + sqrt(net * net + 1e-4));
        settled = 0.5 * (1 + tanh((V(fall) - n1_working) / 0.02));
        I(fall) <+ ddt(V(fall)) - awake * net * (1 - settled) / t_n1
                   + (1 - awake) * (V(fall) / park_n1 + n1_coupling * ddt(V(stage2)));

        // nd, 0 parked at vdd and 1 at its working level, discharged by M1, the
        // bleeder and the fall of n1 until the mirror conducts, then held by it
        conducts = 0.5 * (1 + tanh((V(mirror) - mirror_share) / (0.02 * mirror_share)));
        I(mirror) <+ ddt(V(mirror)) - awake * tail * (1 - pair + bleed) * (1 - conducts) / t_mirror
                     - awake * (1 - conducts) * mirror_coupling * ddt(V(fall))
                     - awake * conducts * (1 - V(mirror)) / tau_mirror + (1 - awake) * V(mirror) / park_nd;

        // M4 current as a share of the tail, following M1 through the mirror's pole
        I(load) <+ tau_mirror * ddt(V(load)) + V(load) - conducts * tail * (1 - pair) / 2;

        // first stage into Cc: M2 sinks from n1, M4 sources into it
        drive = on * slew_rate * (tail * (1 + pair) / 2 - V(load));
        I(stage1) <+ ddt(V(stage1)) - awake * drive + (1 - held) * V(stage1) / tau_out;

        // second pole
        I(stage2) <+ ddt(V(stage2)) / wp2 + V(stage2) - V(stage1);

        V(vout, vss) <+ V(stage2);
    end
endmodule
