// Behavioural first accumulator

`include "constants.vams"
`include "disciplines.vams"

module accumulator(vdd, vss, ibias, vin, vdac, vcm, out, phi1, phi1_b, phi2, phi2_b,
                   phi1d, phi1d_b, phi2d, phi2d_b, rst, rst_b);
inout vdd, vss, ibias, vin, vdac, vcm, out, phi1, phi1_b, phi2, phi2_b, phi1d, phi1d_b, phi2d, phi2d_b, rst, rst_b;
electrical vdd, vss, ibias, vin, vdac, vcm, out, phi1, phi1_b, phi2, phi2_b, phi1d, phi1d_b, phi2d, phi2d_b, rst, rst_b;
electrical sum, top, bottom, stage;

// Capacitors
parameter real sampling_capacitance = 1e-12 from (0:inf);
parameter real feedback_capacitance = 2e-12 from (0:inf);
parameter real bottom_coupling = 0 from [0:inf);
parameter real input_capacitance = 0.3e-12 from [0:inf);

// First stage
parameter real transconductance = 170e-6 from (0:inf);
parameter real current_limit = 15e-6 from (0:inf);
parameter real dc_gain = 1e4 from (1:inf);
parameter real gain_span = 100 from (0:inf);
parameter real stage_capacitance = 0.35e-12 from (0:inf);
parameter real compensation_capacitance = 2e-12 from (0:inf);
parameter real input_offset = 0;

// Output stage
parameter real output_transconductance = 800e-6 from (0:inf);
parameter real output_gain = 78 from (1:inf);
parameter real output_current = 60e-6 from (0:inf);
parameter real output_centre = 0.9;
parameter real output_low = 0.1;
parameter real output_high = 1.7;
parameter real output_width = 0.01 from (0:inf);
parameter real clamp_conductance = 1e-3 from (0:inf);

// Bias line at ibias, the gate line of the sinks, whose diode takes the bias current at its rest level
parameter real bias_current = 5e-6 from (0:inf);
parameter real bias_level = 0.7 from (0:inf);
parameter real line_time = 40e-9 from (0:inf);
parameter real line_capacitance = 3e-12 from (0:inf);
parameter real line_coupling = 0 from [0:inf);
parameter real sink_ratio = 12 from [0:inf);

// Switches, each on-resistance at the low end, at its worst level and at the high end
parameter real switch_low = 500 from (0:inf);
parameter real switch_worst = 500 from (0:inf);
parameter real switch_worst_level = 0.9;
parameter real switch_high = 500 from (0:inf);
parameter real reset_low = 900 from (0:inf);
parameter real reset_worst = 900 from (0:inf);
parameter real reset_worst_level = 0.9;
parameter real reset_high = 900 from (0:inf);
parameter real level_low = 0.3;
parameter real level_high = 1.5;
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
parameter real droop_low = 0.3;
parameter real droop_middle = 0.9;
parameter real droop_high = 1.5;

// Supply
parameter real supply_current = 90e-6 from [0:inf);

// On-conductance at a level, linear in conductance between the three measured levels and flat beyond them
analog function real on_conductance;
    input level, low_level, worst_level, high_level, low, worst, high;
    real level, low_level, worst_level, high_level, low, worst, high;
    real share;
    begin
        if (level < worst_level) begin
            share = min(max((level - low_level) / (worst_level - low_level), 0.0), 1.0);
            on_conductance = (1.0 - share) / low + share / worst;
        end else begin
            share = min(max((level - worst_level) / (high_level - worst_level), 0.0), 1.0);
            on_conductance = (1.0 - share) / worst + share / high;
        end
    end
endfunction

// Share of the on-conductance that a phase and its complement turn on
analog function real turned_on;
    input phase, complement, width;
    real phase, complement, width;
    turned_on = 0.5 * (1.0 + tanh(0.5 * (phase - complement) / width));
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

real drive, first_resistance, signal, reset_signal, line_conductance;

analog begin
    // Capacitors
    I(bottom, top) <+ sampling_capacitance * ddt(V(bottom, top));
    I(sum, out) <+ feedback_capacitance * ddt(V(sum, out));
    I(bottom, sum) <+ bottom_coupling * ddt(V(bottom, sum));
    I(sum, vss) <+ input_capacitance * ddt(V(sum, vss));

    // Switches, each at the mean level of its two terminals
    signal = on_conductance(0.5 * V(top, vss) + 0.5 * V(vcm, vss), level_low, switch_worst_level, level_high,
                            switch_low, switch_worst, switch_high);
    I(top, vcm) <+ V(top, vcm) * (off_conductance + signal * turned_on(V(phi1), V(phi1_b), switch_width));
    signal = on_conductance(0.5 * V(top, vss) + 0.5 * V(sum, vss), level_low, switch_worst_level, level_high,
                            switch_low, switch_worst, switch_high);
    I(top, sum) <+ V(top, sum) * (off_conductance + signal * turned_on(V(phi2), V(phi2_b), switch_width));
    signal = on_conductance(0.5 * V(bottom, vss) + 0.5 * V(vin, vss), level_low, switch_worst_level, level_high,
                            switch_low, switch_worst, switch_high);
    I(bottom, vin) <+ V(bottom, vin) * (off_conductance + signal * turned_on(V(phi1d), V(phi1d_b), switch_width));
    signal = on_conductance(0.5 * V(bottom, vss) + 0.5 * V(vdac, vss), level_low, switch_worst_level, level_high,
                            switch_low, switch_worst, switch_high);
    I(bottom, vdac) <+ V(bottom, vdac) * (off_conductance + signal * turned_on(V(phi2d), V(phi2d_b), switch_width));
    reset_signal = on_conductance(0.5 * V(sum, vss) + 0.5 * V(out, vss), level_low, reset_worst_level, level_high,
                                  reset_low, reset_worst, reset_high);
    I(sum, out) <+ V(sum, out) * (off_conductance + reset_signal * turned_on(V(rst), V(rst_b), switch_width));

    // Injection
    I(top) <+ -ddt(top_coupling * past_margin(V(phi1, phi1_b), coupling_margin, coupling_width));
    I(sum) <+ -ddt(reset_coupling * past_margin(V(rst, rst_b), coupling_margin, coupling_width));

    // Leakage into the virtual ground
    I(vss, sum) <+ leakage(V(out, vss), droop_low, droop_middle, droop_high, leakage_low, leakage_middle, leakage_high);

    // First stage with its slew limit. Its gain falls away from the centre in its resistance, as the
    // output stage loses gain at the ends of the swing.
    first_resistance = dc_gain / (transconductance * output_gain)
                     / (1 + pow((V(out, vss) - output_centre) / gain_span, 2));
    drive = current_limit * tanh(transconductance * (V(vcm, sum) + input_offset) / current_limit);
    I(stage, vss) <+ V(stage, vss) / first_resistance + stage_capacitance * ddt(V(stage, vss)) + drive;
    I(stage, out) <+ compensation_capacitance * ddt(V(stage, out));

    // Output stage with its current limit and soft limits
    I(out, vss) <+ output_current * tanh(output_transconductance * V(stage, vss) / output_current)
                 + (V(out, vss) - output_centre) * output_transconductance / output_gain
                 + clamp_conductance * (softplus(V(out, vss) - output_high, output_width)
                                        - softplus(output_low - V(out, vss), output_width));

    // Bias line, the output's charge coupled into it, and the change of the sinks' current that it moves
    line_conductance = line_capacitance / line_time;
    I(ibias, vss) <+ bias_current + line_conductance * (V(ibias, vss) - bias_level)
                   + line_capacitance * ddt(V(ibias, vss));
    I(ibias, out) <+ line_coupling * ddt(V(ibias, out));
    I(out, vss) <+ sink_ratio * line_conductance * (V(ibias, vss) - bias_level);

    // Supply
    I(vdd, vss) <+ supply_current;
end

endmodule
