// Behavioural first accumulator

`include "constants.vams"
`include "disciplines.vams"

module accumulator(vdd, vss, ibias, vin, vdac, vcm, out, phi1, phi1_b, phi2, phi2_b,
                   phi1d, phi1d_b, phi2d, phi2d_b, rst, rst_b);
inout vdd, vss, ibias, vin, vdac, vcm, out, phi1, phi1_b, phi2, phi2_b, phi1d, phi1d_b, phi2d, phi2d_b, rst, rst_b;
electrical vdd, vss, ibias, vin, vdac, vcm, out, phi1, phi1_b, phi2, phi2_b, phi1d, phi1d_b, phi2d, phi2d_b, rst, rst_b;
electrical sum, top, bottom, stage, delayed;

// Capacitors
parameter real sampling_capacitance = 1e-12 from (0:inf);
parameter real feedback_capacitance = 2e-12 from (0:inf);
parameter real bottom_coupling = 0 from [0:inf);
parameter real input_capacitance = 0 from [0:inf);

// Amplifier
parameter real transconductance = 170e-6 from (0:inf);
parameter real current_limit = 15e-6 from (0:inf);
parameter real dc_gain = 1e4 from (1:inf);
parameter real bandwidth = 12e6 from (0:inf);
parameter real second_pole = 26e6 from (0:inf);
parameter real output_centre = 0.9;
parameter real gain_span = 100 from (0:inf);
parameter real output_low = 0.1;
parameter real output_high = 1.7;
parameter real output_width = 0.05 from (0:inf);
parameter real output_resistance = 10 from (0:inf);
parameter real input_offset = 0;

// Switches
parameter real switch_resistance = 2e3 from (0:inf);
parameter real reset_resistance = 15e3 from (0:inf);
parameter real off_conductance = 1e-15 from [0:inf);
parameter real switch_width = 0.05 from (0:inf);

// Injection, the charge a phase edge leaves once its switch is off
parameter real top_coupling = 0;
parameter real reset_coupling = 0;
parameter real coupling_margin = 0.3 from [0:inf);
parameter real coupling_width = 0.02 from (0:inf);

// Leakage into the virtual ground at three output levels
parameter real leakage_low = 0;
parameter real leakage_middle = 0;
parameter real leakage_high = 0;
parameter real level_low = 0.3;
parameter real level_middle = 0.9;
parameter real level_high = 1.5;

// Supply and bias
parameter real supply_current = 90e-6 from [0:inf);
parameter real bias_resistance = 100e3 from (0:inf);

// Switch conductance from a phase and its complement
analog function real conductance;
    input phase, complement, resistance, width, leak;
    real phase, complement, resistance, width, leak;
    conductance = leak + 0.5 * (1.0 + tanh(0.5 * (phase - complement) / width)) / resistance;
endfunction

// Phase voltage past the margin below zero, smoothly
analog function real past_margin;
    input difference, margin, width;
    real difference, margin, width;
    real scaled;
    begin
        scaled = -(difference + margin) / width;
        past_margin = -width * (max(scaled, 0.0) + ln(1.0 + exp(-abs(scaled))));
    end
endfunction

// Softplus without overflow
analog function real softplus;
    input value, width;
    real value, width;
    softplus = width * (max(value / width, 0.0) + ln(1.0 + exp(-abs(value / width))));
endfunction

// Leakage through the three levels as a parabola
analog function real leakage;
    input level, low, middle, high, at_low, at_middle, at_high;
    real level, low, middle, high, at_low, at_middle, at_high;
    leakage = at_low * (level - middle) * (level - high) / ((low - middle) * (low - high))
            + at_middle * (level - low) * (level - high) / ((middle - low) * (middle - high))
            + at_high * (level - low) * (level - middle) / ((high - low) * (high - middle));
endfunction

real difference, drive, stage_capacitance, stage_resistance, target;

analog begin
    // Capacitors
    I(bottom, top) <+ sampling_capacitance * ddt(V(bottom, top));
    I(sum, out) <+ feedback_capacitance * ddt(V(sum, out));
    I(bottom, sum) <+ bottom_coupling * ddt(V(bottom, sum));
    I(sum, vss) <+ input_capacitance * ddt(V(sum, vss));

    // Switches
    I(top, vcm) <+ V(top, vcm) * conductance(V(phi1), V(phi1_b), switch_resistance, switch_width, off_conductance);
    I(top, sum) <+ V(top, sum) * conductance(V(phi2), V(phi2_b), switch_resistance, switch_width, off_conductance);
    I(bottom, vin) <+ V(bottom, vin) * conductance(V(phi1d), V(phi1d_b), switch_resistance, switch_width, off_conductance);
    I(bottom, vdac) <+ V(bottom, vdac) * conductance(V(phi2d), V(phi2d_b), switch_resistance, switch_width, off_conductance);
    I(sum, out) <+ V(sum, out) * conductance(V(rst), V(rst_b), reset_resistance, switch_width, off_conductance);

    // Injection
    I(top) <+ -ddt(top_coupling * past_margin(V(phi1, phi1_b), coupling_margin, coupling_width));
    I(sum) <+ -ddt(reset_coupling * past_margin(V(rst, rst_b), coupling_margin, coupling_width));

    // Leakage into the virtual ground
    I(vss, sum) <+ leakage(V(out, vss), level_low, level_middle, level_high, leakage_low, leakage_middle, leakage_high);

    // Input stage with its slew limit, dominant pole and finite gain. The gain falls away from the centre
    // in the stage's resistance, so that the bandwidth stays where the output stage loses gain.
    stage_resistance = dc_gain / transconductance / (1 + pow((V(out, vss) - output_centre) / gain_span, 2));
    stage_capacitance = transconductance / (2 * `M_PI * bandwidth);
    difference = V(vcm, sum) + input_offset;
    drive = current_limit * tanh(transconductance * difference / current_limit);
    I(stage) <+ V(stage) / stage_resistance + stage_capacitance * ddt(V(stage)) - drive;

    // Second pole
    I(delayed) <+ V(delayed, stage) + ddt(V(delayed)) / (2 * `M_PI * second_pole);

    // Output with soft limits
    target = output_low + softplus(output_centre + V(delayed) - output_low, output_width)
           - softplus(output_centre + V(delayed) - output_high, output_width);
    I(out, vss) <+ (V(out, vss) - target) / output_resistance;

    // Supply and bias
    I(vdd, vss) <+ supply_current;
    I(ibias, vss) <+ V(ibias, vss) / bias_resistance;
end

endmodule
