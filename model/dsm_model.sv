// Sugarloop modulator real-number model
`timescale 1ns / 1ps

module dsm_model;

  // Loop coefficients (capacitor ratios of the cells)
  // Levels are in full-scale units (FS, 1 is vrefp - vrefn differential). Offsets and noise are
  // given in volts and divided by full_scale_v.
  parameter real a1 = 0.25;                         // Cs1/Ci1
  parameter real a2 = 0.5;                          // Cs2/Ci2
  parameter real b0 = 0.125;                        // Cu/Cf2
  parameter real k1 = 0.5;                          // Cf1/Cf2
  parameter real k2 = 1.0;                          // Cf2/Cf2
  parameter real full_scale_v = 1.0;                // V, vrefp - vrefn
  parameter real sum_gain = 0.615;                  // V at the comparator per FS of y

  // First integrator
  // chop swaps its two amplifiers every cycle, so each of its errors has a mean and a part whose
  // sign follows chop; a difference is the value with chop high less the value with chop low.
  parameter real int1_leak = 0.0;                   // 1 - pole, per cycle, mean of the chop states
  parameter real int1_chop_leak_difference = 0.0;   // leak difference of the chop states, per cycle
  parameter real int1_chop_gain_difference = 0.0;   // step gain difference over the mean step gain
  parameter real int1_settling_error = 0.0;         // part of each step left at the phase end
  parameter real int1_offset_v = 0.0;               // V, input-referred, differential
  parameter real int1_chop_offset_v = 0.0;          // V, the offset's part of the sign of chop
  parameter real int1_previous_decision_v = 0.0;    // V, input-referred, per unit of the previous decision
  parameter real int1_chop_previous_decision_v = 0.0;   // V, its part of the sign of chop
  parameter real int1_decision_before_previous_v = 0.0; // V, input-referred, per unit of the decision before
  parameter real int1_x1_squared = 0.0;             // x1 step per cycle per FS of x1 squared (bend over the range)
  parameter real int1_x1_cubed = 0.0;               // x1 step per cycle per FS of x1 cubed
  parameter integer chop_initial = 0;               // chop in the phase 2 of the first cycle (1 high)
  parameter real ktc_noise_v = 0.0;                 // V rms per cycle, input-referred kT/C
  parameter real amplifier_noise_v = 0.0;           // V rms per cycle, input-referred amplifiers and switches

  // Second integrator and quantizer
  parameter real int2_leak = 0.0;                   // 1 - pole, per cycle
  parameter real comparator_offset_v = 0.0;         // V at the comparator input, differential

  // Record
  parameter integer settle_cycles = 0;              // cycles before the record
  parameter integer cycles = 1024;                  // cycles in the record
  parameter real amplitude_fs = 0.0;                // FS, tone amplitude
  parameter real tone_cycles = 0.0;                 // tone periods in the record (its FFT bin)
  parameter real dc_fs = 0.0;                       // FS, DC added to the tone
  parameter integer seed = 1;                       // noise generator seed
  parameter real x1_initial = 0.0;                  // FS, x1 before the first cycle (0 after power-down)
  parameter real x2_initial = 0.0;                  // FS, x2 before the first cycle

  real x1, x2, y, u, v, v_previous, v_before_previous, sampled, chop_sign, int1_gain, int1_pole;
  integer n, total, random_state, output_file, input_file, state_file, found;
  reg [1023:0] input_name, output_name, state_name;
  reg read_input, write_states;

  // Return a unit Gaussian sample
  // $dist_normal returns an integer, so draw at a scale of 1e6 and divide.
  function real gaussian;
    input integer unused;
    begin
      gaussian = $dist_normal(random_state, 0, 1000000) / 1.0e6;
    end
  endfunction

  initial begin
    // Open the bitstream and an optional input record
    if (!$value$plusargs("bits=%s", output_name)) output_name = "bits.txt";
    output_file = $fopen(output_name, "w");
    if (output_file == 0) begin
      $display("model error: cannot write %0s", output_name);
      $finish(1);
    end
    read_input = $value$plusargs("input=%s", input_name);
    if (read_input) begin
      input_file = $fopen(input_name, "r");
      if (input_file == 0) begin
        $display("model error: cannot read %0s", input_name);
        $finish(1);
      end
    end

    write_states = $value$plusargs("states=%s", state_name);
    if (write_states) state_file = $fopen(state_name, "w");

    // Start from the power-down reset or a given state
    random_state = seed;
    x1 = x1_initial;
    x2 = x2_initial;
    v_previous = 0.0;
    v_before_previous = 0.0;
    total = settle_cycles + cycles;

    for (n = 0; n < total; n = n + 1) begin
      // Take the input of this cycle
      if (read_input) begin
        found = $fscanf(input_file, "%f\n", u);
        if (found != 1) begin
          $display("model error: input record ends at cycle %0d of %0d", n, total);
          $finish(1);
        end
      end else begin
        u = dc_fs + amplitude_fs * $sin(2.0 * 3.14159265358979 * tone_cycles * (n + 1) / cycles);
      end

      // Phase 1: integrate x1 into x2 and form the sum
      x2 = (1.0 - int2_leak) * x2 + a2 * x1;
      y = b0 * u + k1 * x1 + k2 * x2;

      // Gap: decide against the comparator offset
      // The decision is frozen before phase 2 and drives bs until the next freeze.
      v = (y * sum_gain > comparator_offset_v) ? 1.0 : -1.0;
      $fdisplay(output_file, "%0d", (v > 0.0) ? 1 : -1);

      // Phase 2: integrate the sampled input less the DAC level into x1
      // chop alternates every cycle from chop_initial, and the amplifier on each side sets its own
      // gain, leak and offset and remembers the earlier decisions. Offsets, memory and noise ride on
      // the sampled input, since they act at the first virtual ground.
      chop_sign = ((chop_initial + n) % 2 == 1) ? 1.0 : -1.0;
      int1_gain = a1 * (1.0 - int1_settling_error) * (1.0 + chop_sign * int1_chop_gain_difference / 2.0);
      int1_pole = 1.0 - (int1_leak + chop_sign * int1_chop_leak_difference / 2.0);
      sampled = u + (int1_offset_v + chop_sign * int1_chop_offset_v
                     + (int1_previous_decision_v + chop_sign * int1_chop_previous_decision_v) * v_previous
                     + int1_decision_before_previous_v * v_before_previous
                     + ktc_noise_v * gaussian(0) + amplifier_noise_v * gaussian(0)) / full_scale_v;
      x1 = int1_pole * x1 + int1_x1_squared * x1 * x1 + int1_x1_cubed * x1 * x1 * x1 + int1_gain * (sampled - v);
      v_before_previous = v_previous;
      v_previous = v;
      if (write_states) $fdisplay(state_file, "%.9e %.9e", x1, x2);
    end

    $fclose(output_file);
    if (read_input) $fclose(input_file);
    if (write_states) $fclose(state_file);
    $display("model: %0d cycles written to %0s", total, output_name);
    $finish(0);
  end

endmodule
