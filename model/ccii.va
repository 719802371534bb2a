// The model leaves out noise, slewing, the follower's loop peaking above about
// 20 kHz, the loss of the Y input above 1 kHz, the bias input VBN (it draws
// nothing), and any move of supply or temperature away from the point where
// the parameters were fitted. The parameters describe the follower with XD
// joined to X, as in the filter. X itself draws only the well current, as the
// transistor cell's X does. The large-signal terms are fitted over 100 mV
// either side of VCM and 4 nA into and out of X, and mean little beyond.
// VBP stands for the cell's internal replica bias. It is a terminal only so that the
// characterisation can probe and move it as on the transistor cell, and the model's
// subcircuit keeps it internal under the same name.

`include "constants.vams"
`include "disciplines.vams"

module ccii_model(Y, X, XD, Z, VBN, VDD, VSS, VBP);
    inout Y, X, XD, Z, VBN, VDD, VSS, VBP;
    electrical Y, X, XD, Z, VBN, VDD, VSS, VBP;
    electrical rate, source, lag, current;
    real drive, class_a, class_a_bounded, excess, target, error;
    real pole_scale, resonance_scale, zero_scale, impedance_pole_scale;

    // follower, Y to X, second order (1/x_pole its lag at low frequency, x_resonance its natural frequency)
    parameter real x_gain = 1.0 from (0:inf);
    parameter real x_offset = 0.0;
    parameter real x_pole = 20e3 from (0:inf);
    parameter real x_resonance = 1e9 from (0:inf);
    parameter real y_rest = 0.25;
    parameter real x_square = 0.0;
    parameter real x_cube = 0.0;
    parameter real x_gain_slope = 0.0;

    // X output impedance, rising above x_zero and flat again above x_impedance_pole
    parameter real x_resistance = 30e3 from (0:inf);
    parameter real x_zero = 500 from (0:inf);
    parameter real x_impedance_pole = 25e3 from (0:inf);
    parameter real class_a_current = 1.0 from (0:inf);

    // Z output: copy of the X current with a phase lead, and the X load that the class-A stage carries
    parameter real z_gain = 1.0;
    parameter real z_zero = 200e3 from (0:inf);
    parameter real z_current = 0.0;
    parameter real x_conductance = 0.0;
    parameter real x_conductance_slope = 0.0;
    parameter real x_capacitance = 0.0 from [0:inf);
    parameter real x_capacitance_slope = 0.0;
    parameter real x_rest = 0.25;
    parameter real z_resistance = 400e6 from (0:inf);
    parameter real z_capacitance = 0.0 from [0:inf);
    parameter real z_rest = 0.25;

    // headroom of the class-A device (drain XD) and of its Z copy, each toward VDD
    parameter real xd_headroom_current = 0.0 from [0:inf);
    parameter real xd_headroom_slope = 0.02 from (0:inf);
    parameter real z_headroom_current = 0.0 from [0:inf);
    parameter real z_headroom_slope = 0.02 from (0:inf);

    // replica bias VBP, which follows Y below replica_pole and is coupled to it above
    parameter real vbp_rest = 0.25;
    parameter real replica_gain = 0.0;
    parameter real replica_pole = 10e3 from (0:inf);
    parameter real replica_feedthrough = 0.0;
    parameter real replica_conductance = 100e-9 from (0:inf);

    // relative change of each follower frequency per volt of VBP beyond what the replica sets for Y
    parameter real x_pole_vbp_slope = 0.0;
    parameter real x_resonance_vbp_slope = 0.0;
    parameter real x_zero_vbp_slope = 0.0;
    parameter real x_impedance_pole_vbp_slope = 0.0;

    // relative change of x_pole and x_resonance per volt of Y at rest
    parameter real x_pole_y_slope = 0.0;
    parameter real x_resonance_y_slope = 0.0;

    // well voltage per e-fold of the X-side pair current, which bends the follower error
    parameter real pair_voltage = 1e3 from (0:inf);

    // Y input and the forward-biased wells
    parameter real y_capacitance = 0.0 from [0:inf);
    parameter real y_capacitance_slope = 0.0;
    parameter real y_well_current = 0.0 from [0:inf);
    parameter real x_well_current = 0.0 from [0:inf);
    parameter real well_slope = 0.05 from (0:inf);

    analog begin
        // class-A current, which saturates at the sink current as the device turns off
        drive = V(current, VSS) / (x_resistance * class_a_current);
        if (drive > -1)
            class_a = class_a_current * (1 - exp(-drive));
        else
            class_a = class_a_current * (1 + `M_E * drive);

        // the exponential is continued as a line, and the terms that multiply by the class-A current see it
        // bounded, so that the operating point search cannot run away
        class_a_bounded = class_a_current * tanh(class_a / class_a_current);

        // replica bias
        I(VBP, VSS) <+ replica_conductance * (V(VBP, VSS) - vbp_rest - replica_gain * (V(Y, VSS) - y_rest));
        I(VBP, VSS) <+ ddt(V(VBP, VSS) - replica_feedthrough * V(Y, VSS))
            * replica_conductance / (`M_TWO_PI * replica_pole);

        // pair current, which moves the follower's frequencies when VBP lags Y
        excess = V(VBP, VSS) - vbp_rest - replica_gain * (V(Y, VSS) - y_rest);
        pole_scale = limexp(x_pole_vbp_slope * excess + x_pole_y_slope * (V(Y, VSS) - y_rest));
        resonance_scale = limexp(x_resonance_vbp_slope * excess
            + x_resonance_y_slope * (V(Y, VSS) - y_rest));
        zero_scale = limexp(x_zero_vbp_slope * excess);
        impedance_pole_scale = limexp(x_impedance_pole_vbp_slope * excess);

        // open-circuit follower voltage, source''/w0^2 + source'/wp + source = target
        // rate is source'/wp, and the rate equation is multiplied through by resonance_scale^2 so that
        // every derivative keeps a constant coefficient
        target = x_gain * V(Y, VSS) + x_offset
            + x_square * pow(V(Y, VSS) - y_rest, 2) + x_cube * pow(V(Y, VSS) - y_rest, 3)
            + x_gain_slope * class_a_bounded * (V(Y, VSS) - y_rest);
        I(source, VSS) <+ V(rate, VSS) - ddt(V(source, VSS)) / (`M_TWO_PI * x_pole);
        I(rate, VSS) <+ ddt(V(rate, VSS)) * x_pole / (`M_TWO_PI * x_resonance * x_resonance)
            + pow(resonance_scale, 2) / pole_scale * V(rate, VSS)
            + pow(resonance_scale, 2) * (V(source, VSS) - target);

        // the X-side pair device alone carries the error, so its exponential bends it (second order kept)
        error = V(source, VSS) - target;
        error = error + pow(error, 2) / (2 * pair_voltage);

        // class-A drive, set by X against the open-circuit voltage (XD current times x_resistance when small)
        // the phase lead of x_impedance_pole is written with the lag's own equation in place of its derivative,
        // so that both frequencies can scale with the pair current and no derivative is multiplied by a signal
        I(lag, VSS) <+ zero_scale * (V(lag, VSS) - V(X, VSS) + target + error);
        I(lag, VSS) <+ ddt(V(lag, VSS)) / (`M_TWO_PI * x_zero);
        I(current, VSS) <+ V(current, VSS) - V(lag, VSS) - zero_scale * x_zero
            / (impedance_pole_scale * x_impedance_pole) * (V(X, VSS) - target - error - V(lag, VSS));
        I(XD, VSS) <+ class_a;

        // Z output
        I(Z, VSS) <+ z_current
            + z_gain * (class_a + ddt(class_a) / (`M_TWO_PI * z_zero))
            - (x_conductance + x_conductance_slope * class_a_bounded) * (V(X, VSS) - x_rest)
            - ddt(x_capacitance * V(X, VSS) + x_capacitance_slope * pow(V(X, VSS) - x_rest, 2) / 2)
            + (V(Z, VSS) - z_rest) / z_resistance + z_capacitance * ddt(V(Z, VSS))
            + z_headroom_current * exp(V(Z, VDD) / z_headroom_slope)
            - xd_headroom_current * exp(V(XD, VDD) / xd_headroom_slope);

        // Y input
        I(Y, VSS) <+ ddt(y_capacitance * V(Y, VSS) + y_capacitance_slope * pow(V(Y, VSS) - y_rest, 2) / 2);

        // source junctions of the bulk-driven devices, forward-biased from VDD
        I(VDD, Y) <+ y_well_current * exp(V(VDD, Y) / well_slope);
        I(VDD, X) <+ x_well_current * exp(V(VDD, X) / well_slope);
    end
endmodule
