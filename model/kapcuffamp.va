`include "constants.vams"
`include "disciplines.vams"

module kapcuffamp(inp, inn, out, vdd, vss);
    inout inp, inn, out, vdd, vss;
    electrical inp, inn, out, vdd, vss;
    electrical noisy, lag, lp1, lp2, lp3;

    parameter real gain = 1000 from (0:inf);
    parameter real f_hp = 1 from (0:inf);
    // band high: the servo sets the high-pass corner
    parameter integer band = 0 from [0:1];
    parameter real f_hp_high = 160 from (0:inf);
    parameter real f_lp = 15e3 from (0:inf);
    parameter integer lp_order = 1 from [1:3];
    parameter real vn_white = 37e-9 from [0:inf);
    parameter real f_corner = 0 from [0:inf);
    parameter real psrr_db = 90;
    parameter real vdd_nominal = 1.8 from (0:inf);
    parameter real vout = 0.6;
    parameter real v_high = 1.6;
    parameter real v_low = 0.2;
    parameter real sharpness = 8 from [2:inf);
    // each lead against v_lead: S_L's drain junction conducts below it and saturates above it
    parameter real v_lead = 0.5;
    parameter real lead_is = 5e-16 from (0:inf);
    parameter real lead_slope = 0.033 from (0:inf);
    parameter real lead_g = 0 from [0:inf);

    real tau_hp, tau_lp, supply_gain, swing, room;

    analog begin
        if (band == 1)
            tau_hp = 1 / (2 * `M_PI * f_hp_high);
        else
            tau_hp = 1 / (2 * `M_PI * f_hp);

        // equal poles whose cascade falls 3 dB at f_lp
        tau_lp = sqrt(pow(2, 1.0 / lp_order) - 1) / (2 * `M_PI * f_lp);
        supply_gain = gain * pow(10, -psrr_db / 20);

        // lead bias
        I(inp, vss) <+ lead_is * (1 - limexp((v_lead - V(inp, vss)) / lead_slope))
                       + lead_g * (V(inp, vss) - v_lead);
        I(inn, vss) <+ lead_is * (1 - limexp((v_lead - V(inn, vss)) / lead_slope))
                       + lead_g * (V(inn, vss) - v_lead);

        // input-referred noise on the lead difference
        I(noisy) <+ V(noisy) - V(inp, inn);
        I(noisy) <+ white_noise(vn_white * vn_white, "white");
        I(noisy) <+ flicker_noise(vn_white * vn_white * f_corner, 1, "flicker");

        // high-pass: the input less its own low-pass
        I(lag) <+ V(lag) - V(noisy) + tau_hp * ddt(V(lag));

        // low-pass sections
        I(lp1) <+ V(lp1) - (V(noisy) - V(lag)) + tau_lp * ddt(V(lp1));
        if (lp_order >= 2)
            I(lp2) <+ V(lp2) - V(lp1) + tau_lp * ddt(V(lp2));
        else
            I(lp2) <+ V(lp2) - V(lp1);
        if (lp_order >= 3)
            I(lp3) <+ V(lp3) - V(lp2) + tau_lp * ddt(V(lp3));
        else
            I(lp3) <+ V(lp3) - V(lp2);

        // output level, soft swing limit and supply feedthrough
        swing = gain * V(lp3);
        if (swing > 0)
            room = v_high - vout;
        else
            room = vout - v_low;
        V(out, vss) <+ vout + swing / pow(1 + pow(abs(swing / room), sharpness), 1 / sharpness)
                       + supply_gain * (V(vdd, vss) - vdd_nominal);
    end
endmodule
