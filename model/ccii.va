// The model leaves out noise, the class-A cut-off and every other large-signal
// limit, the conveyors' own distortion, slewing, the follower's loop peaking
// above about 20 kHz, the loss of the Y input above 1 kHz, the bias input VBN
// (it draws nothing), and any move of supply or temperature away from the
// point where the parameters were fitted. The parameters describe the
// follower with XD joined to X, as in the filter. X itself draws only the
// well current, as the transistor cell's X does.

`include "constants.vams"
`include "disciplines.vams"

module ccii_model(Y, X, XD, Z, VBN, VDD, VSS);
    inout Y, X, XD, Z, VBN, VDD, VSS;
    electrical Y, X, XD, Z, VBN, VDD, VSS;
    electrical source, lag, current;

    // follower, Y to X
    parameter real x_gain = 1.0 from (0:inf);
    parameter real x_offset = 0.0;
    parameter real x_pole = 20e3 from (0:inf);

    // X output impedance, rising above x_zero and flat again above x_impedance_pole
    parameter real x_resistance = 30e3 from (0:inf);
    parameter real x_zero = 500 from (0:inf);
    parameter real x_impedance_pole = 25e3 from (0:inf);

    // Z output: copy of the X current with a lead, and the X load that the class-A stage carries
    parameter real z_gain = 1.0;
    parameter real z_zero = 200e3 from (0:inf);
    parameter real z_current = 0.0;
    parameter real x_conductance = 0.0;
    parameter real x_capacitance = 0.0 from [0:inf);
    parameter real x_rest = 0.25;
    parameter real z_resistance = 400e6 from (0:inf);
    parameter real z_capacitance = 0.0 from [0:inf);
    parameter real z_rest = 0.25;

    // Y input and the forward-biased wells
    parameter real y_capacitance = 0.0 from [0:inf);
    parameter real y_well_current = 0.0 from [0:inf);
    parameter real x_well_current = 0.0 from [0:inf);
    parameter real well_slope = 0.05 from (0:inf);

    analog begin
        // open-circuit follower voltage, one pole
        I(source, VSS) <+ V(source, VSS) - x_gain * V(Y, VSS) - x_offset;
        I(source, VSS) <+ ddt(V(source, VSS)) / (`M_TWO_PI * x_pole);

        // class-A current out of XD times x_resistance, set by X against the open-circuit voltage
        I(lag, VSS) <+ V(lag, VSS) - V(X, source);
        I(lag, VSS) <+ ddt(V(lag, VSS)) / (`M_TWO_PI * x_zero);
        I(current, VSS) <+ V(current, VSS) - V(lag, VSS) - ddt(V(lag, VSS)) / (`M_TWO_PI * x_impedance_pole);
        I(XD, VSS) <+ V(current, VSS) / x_resistance;

        // Z output
        I(Z, VSS) <+ z_current
            + z_gain * (V(current, VSS) + ddt(V(current, VSS)) / (`M_TWO_PI * z_zero)) / x_resistance
            - x_conductance * (V(X, VSS) - x_rest) - x_capacitance * ddt(V(X, VSS))
            + (V(Z, VSS) - z_rest) / z_resistance + z_capacitance * ddt(V(Z, VSS));

        // Y input
        I(Y, VSS) <+ y_capacitance * ddt(V(Y, VSS));

        // source junctions of the bulk-driven devices, forward-biased from VDD
        I(VDD, Y) <+ y_well_current * exp(V(VDD, Y) / well_slope);
        I(VDD, X) <+ x_well_current * exp(V(VDD, X) / well_slope);
    end
endmodule
