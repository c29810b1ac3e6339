// behavioural model of the VCO, pin for pin with the transistor-level vco

`include "constants.vams"
`include "disciplines.vams"

// defaults: the fit at tt in the clean-clone sign-off run of commit 829153b
module vco(vdd, vss, vtune, band0, band1, band2, range, en, iref, outp, outn);
    inout vdd, vss, vtune, band0, band1, band2, range, en, iref, outp, outn;
    electrical vdd, vss, vtune, band0, band1, band2, range, en, iref, outp, outn;
    electrical tankp, tankn;
    branch (tankp, vss) coilp;
    branch (tankn, vss) coiln;

    // coil, differential
    parameter real inductance = 5.2e-9 from (0:inf);

    // capacitance on each tank node
    parameter real c_fixed = 1270e-15 from [0:inf);
    parameter real c_code0 = 0.0;
    parameter real c_code1 = 35.4e-15;
    parameter real c_code2 = 70.7e-15;
    parameter real c_code3 = 106.1e-15;
    parameter real c_code4 = 146.1e-15;
    parameter real c_code5 = 181.4e-15;
    parameter real c_code6 = 216.8e-15;
    parameter real c_code7 = 252.2e-15;
    parameter real c_low_noise = 108.9e-15;

    // varactor: C falls from c_swing to 0 as v(tank) - vtune rises through v_step
    parameter real c_swing = 235.0e-15 from [0:inf);
    parameter real v_step = -0.568;
    parameter real v_width = 0.112 from (0:inf);

    // negative conductance and tank loss of each mode, currents at 50 uA into iref
    parameter real i_low_noise = 1.970e-3 from [0:inf);
    parameter real i_low_power = 0.787e-3 from [0:inf);
    parameter real r_low_noise = 424.8 from (0:inf);
    parameter real r_low_power = 615.2 from (0:inf);
    parameter real v_limit = 0.1 from (0:inf);
    parameter real supply_low_noise = 2.895e-3 from [0:inf);
    parameter real supply_low_power = 1.701e-3 from [0:inf);

    // reference pin, buffer and enable kick
    parameter real v_iref = 0.441 from (0:inf);
    parameter real out_level = 0.505;
    parameter real out_gain = 0.703;
    parameter real out_resistance = 200.0 from (0:inf);
    parameter real kick = 10e-15;
    parameter real logic_width = 0.03 from (0:inf);

    real half, enable, low_noise, bit0, bit1, bit2, ratio;
    real c_bank, c_node, conductance, current;
    real vp, vn, qp, qn;

    analog function real lncosh;
        input x;
        real x, magnitude;
        begin
            magnitude = abs(x);
            lncosh = magnitude + ln(1.0 + exp(-2.0 * magnitude)) - ln(2.0);
        end
    endfunction

    // charge of one varactor at gate-to-well voltage v
    analog function real varactor;
        input v, swing, step, width;
        real v, swing, step, width;
        begin
            varactor = 0.5 * swing * (v - width * lncosh((v - step) / width));
        end
    endfunction

    analog begin
        // pins read as smooth levels, so the model has no events
        half = 0.5 * V(vdd, vss);
        enable = 0.5 * (1.0 + tanh((V(en, vss) - half) / logic_width));
        low_noise = 0.5 * (1.0 + tanh((V(range, vss) - half) / logic_width));
        bit0 = 0.5 * (1.0 + tanh((V(band0, vss) - half) / logic_width));
        bit1 = 0.5 * (1.0 + tanh((V(band1, vss) - half) / logic_width));
        bit2 = 0.5 * (1.0 + tanh((V(band2, vss) - half) / logic_width));

        // reference
        I(iref, vss) <+ V(iref, vss) * 50e-6 / v_iref;
        ratio = max(V(iref, vss) / v_iref, 0.0);

        // band code
        c_bank = (1 - bit2) * ((1 - bit1) * ((1 - bit0) * c_code0 + bit0 * c_code1)
                             + bit1 * ((1 - bit0) * c_code2 + bit0 * c_code3))
               + bit2 * ((1 - bit1) * ((1 - bit0) * c_code4 + bit0 * c_code5)
                             + bit1 * ((1 - bit0) * c_code6 + bit0 * c_code7));
        c_node = c_fixed + c_bank + low_noise * c_low_noise;

        // coil halves to the common node
        V(coilp) <+ 0.5 * inductance * ddt(I(coilp));
        V(coiln) <+ 0.5 * inductance * ddt(I(coiln));

        // tank capacitance and varactors
        vp = V(tankp, vtune);
        vn = V(tankn, vtune);
        qp = varactor(vp, c_swing, v_step, v_width);
        qn = varactor(vn, c_swing, v_step, v_width);
        I(tankp, vss) <+ ddt(c_node * V(tankp, vss));
        I(tankn, vss) <+ ddt(c_node * V(tankn, vss));
        I(tankp, vtune) <+ ddt(qp);
        I(tankn, vtune) <+ ddt(qn);

        // loss and negative conductance
        conductance = low_noise / r_low_noise + (1 - low_noise) / r_low_power;
        current = enable * ratio * (low_noise * i_low_noise + (1 - low_noise) * i_low_power);
        I(tankp, tankn) <+ conductance * V(tankp, tankn);
        I(tankp, tankn) <+ -current * tanh(V(tankp, tankn) / v_limit);

        // enable kick: a symmetric tank needs a push to start
        I(tankp, tankn) <+ kick * ddt(enable);

        // supply
        I(vdd, vss) <+ enable * ratio * (low_noise * supply_low_noise + (1 - low_noise) * supply_low_power);

        // source-follower outputs
        I(outp, vss) <+ (V(outp, vss) - enable * (out_level + out_gain * V(tankp, vss))) / out_resistance;
        I(outn, vss) <+ (V(outn, vss) - enable * (out_level + out_gain * V(tankn, vss))) / out_resistance;
    end
endmodule
