// Real-number model of the converter's analog core around the real controller.
`timescale 1ns/1ps

// ONE STAGE
// A flip-around stage with two comparators. Voltages are absolute, in volts.
// The caller sets the parameters below before the first sample.
module residue_stage (
  input  logic samp,        // sampling phase: input on the bottom plates
  input  logic amp,         // amplification: references on C1, C2 across the OTA
  input  logic fb,          // feedback: C1 takes the output, C2 holds it
  input  real  vin,
  output real  out,
  output logic hi,
  output logic lo
);

  // PARAMETERS
  real vcm = 0.55, vrp = 0.80, vrn = 0.30;
  real vthp = 0.6125, vthn = 0.4875;          // ladder taps as the comparators see them
  real c1a = 0.5, c1b = 0.5;                  // C1a and C1b over C2
  real error_low = 0.0, error_mid = 0.0, error_high = 0.0;  // X - VCM holding OUT at 0.30, VCM, 0.80 V
  real level_low = 0.30, level_high = 0.80;
  real shift_first = 0.0;                     // fixed shift of the first amplification
  real shift_feedback = 0.0;                  // fixed shift of each feedback phase at d = 0
  real shift_later = 0.0;                     // fixed shift of each later amplification at d = 0
  real shift_last = 0.0;                      // fixed shift of amplification number last at d = 0
  real feedback_split = 0.0;                  // shift after d = +1 less after d = -1
  real later_split = 0.0;
  integer last = 0;                           // stage 1: A4, which the next stage samples
  real slew = 0.0;                            // V/ns, 0 for complete settling
  real tau = 0.0;                             // ns
  real dead = 0.0;                            // ns from the edge to the switches closing
  real droop = 0.0;                           // V/ns of the held output
  real sigma_sample = 0.0, sigma_amp = 0.0;   // V, seeded Gaussian
  integer seed = 1;

  logic sampling, amplifying, holding;   // phase seen to start, so that a reset's X to 0 is no end
  real held;          // sample or held residue that the next amplification doubles
  real held_level;    // output level at which the held residue was taken
  real start, target, t_start, t_feedback;
  integer count;      // amplifications since the sample

  // STATIC ERROR
  // X - VCM that holds OUT at y, less its value at mid-scale, as the
  // parabola through the three DC points.
  function automatic real static_error(input real y);
    real d, a, b;
    a = (error_high - error_low) / (level_high - level_low);
    b = ((error_high - error_mid) / (level_high - vcm) - (error_mid - error_low) / (vcm - level_low))
        / (level_high - level_low);
    d = y - vcm;
    return a * d + b * (d - (level_high - vcm)) * (d - (level_low - vcm)) - b * (level_high - vcm) * (level_low - vcm);
  endfunction

  function automatic integer decision(input logic fired_hi, input logic fired_lo);
    return fired_hi ? 1 : (fired_lo ? -1 : 0);
  endfunction

  function automatic real gaussian(input real sigma);
    if (sigma == 0.0) return 0.0;
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // SETTLING
  // Slewing at the rate limit until the error is slew * tau, then a single
  // pole, from the moment the switches close.
  function automatic real settled(input real from, input real to, input real elapsed);
    real step, t, linear, t_slew;
    step = to - from;
    t = elapsed - dead;
    if (tau == 0.0) return to;
    if (t <= 0.0) return from;
    linear = slew * tau;
    if (slew == 0.0 || (step < 0 ? -step : step) <= linear)
      return to - step * $exp(-t / tau);
    t_slew = ((step < 0 ? -step : step) - linear) / slew;
    if (t < t_slew) return from + (step < 0 ? -slew : slew) * t;
    return to - (step < 0 ? -linear : linear) * $exp(-(t - t_slew) / tau);
  endfunction

  // AMPLIFICATION TARGET
  // OUT = (1 + C1/C2) v - (C1a Va + C1b Vb) / C2, plus the fixed shift and
  // the OTA's static error at the new level: (1 + C1/C2) times the error at
  // OUT, less the error at which the held residue was taken.
  function automatic real amplified(input real v, input real level, input logic fired_hi,
                                    input logic fired_lo, input integer number);
    real gain, va, vb, shift, ideal, y;
    gain = 1.0 + c1a + c1b;
    va = fired_lo ? vrn : vrp;
    vb = fired_hi ? vrp : vrn;
    if (number == 1) shift = shift_first;
    else shift = (number == last ? shift_last : shift_later) + later_split * decision(fired_hi, fired_lo) / 2.0;
    ideal = gain * v - c1a * va - c1b * vb + shift - static_error(level);
    y = ideal;
    repeat (3) y = ideal + gain * static_error(y);
    return y;
  endfunction

  initial begin
    out = vcm;
    held = vcm;
    held_level = vcm;
    count = 0;
    sampling = 1'b0;
    amplifying = 1'b0;
    holding = 1'b0;
    hi = 1'b0;
    lo = 1'b0;
  end

  // EDGE ORDER
  // At one edge a phase ends and the next begins. The sample is taken 0.5 ns
  // after the edge, the decisions follow at 1 ns, the amplification that uses
  // them starts at 2 ns and OUT returns to X at 3 ns, so that the following
  // stage has taken its sample first. Settling counts from the edge less dead.

  // SAMPLE
  // The comparators decide on the held input at the end of the sampling phase.
  always @(negedge samp) if (sampling) begin
    sampling = 1'b0;
    #0.5 held = vin + gaussian(sigma_sample);
    held_level = vcm;
    count = 0;
    #0.5 hi = held > vthp;
    lo = held < vthn;
  end

  // AMPLIFY
  always @(posedge amp) begin
    amplifying = 1'b1;
    t_start = $realtime;
    #2 start = out;
    count = count + 1;
    target = amplified(held, held_level, hi, lo, count) + gaussian(sigma_amp);
  end

  always @(negedge amp) if (amplifying) begin
    amplifying = 1'b0;
    out = settled(start, target, $realtime - t_start);
  end

  // FEEDBACK
  // The held residue takes the phase's shift and droop, and the comparators
  // decide on it at the end of the phase.
  always @(posedge fb) begin
    holding = 1'b1;
    t_feedback = $realtime;
  end

  always @(negedge fb) if (holding) begin
    holding = 1'b0;
    #0.5 out = out + shift_feedback + feedback_split * decision(hi, lo) / 2.0 - droop * ($realtime - 0.5 - t_feedback);
    held = out;
    held_level = out;
    #0.5 hi = out > vthp;
    lo = out < vthn;
  end

  // RETURN TO SAMPLING
  always @(posedge samp) begin
    sampling = 1'b1;
    #3 out = vcm + error_mid;
  end

endmodule

// WHOLE CONVERTER
module addicyc_model (
  input  logic       clk,
  input  logic       pd,
  input  logic       en,
  input  logic       rst_n,
  input  real        vin,
  output logic [9:0] dout,
  output logic       dvalid
);

  logic gate_open, gclk, wake, run, ctrl_rst_n;
  logic s1_samp, s1_amp, s1_fb, s1_top, s1_bot, s1_cmp;
  logic s2_samp, s2_amp, s2_fb, s2_top, s2_bot, s2_cmp;
  logic hi1, lo1, hi2, lo2;
  real  out1, out2;

  // CLOCK GATE
  // The enable follows PD only while CLK is low, as in the phase driver.
  always @(clk or pd) if (!clk) gate_open = !pd;
  assign gclk = clk & gate_open;

  // POWER-DOWN SYNCHRONISER
  // The controller leaves reset at the second gated edge after release.
  always @(posedge gclk or posedge pd)
    if (pd) begin
      wake <= 1'b0;
      run  <= 1'b0;
    end else begin
      wake <= 1'b1;
      run  <= wake;
    end
  assign ctrl_rst_n = rst_n & run;

  adc_ctrl ctrl (
    .clk(gclk), .rst_n(ctrl_rst_n), .en(en), .hi1(hi1), .lo1(lo1), .hi2(hi2), .lo2(lo2),
    .s1_samp(s1_samp), .s1_amp(s1_amp), .s1_fb(s1_fb), .s1_top(s1_top), .s1_bot(s1_bot), .s1_cmp(s1_cmp),
    .s2_samp(s2_samp), .s2_amp(s2_amp), .s2_fb(s2_fb), .s2_top(s2_top), .s2_bot(s2_bot), .s2_cmp(s2_cmp),
    .dout(dout), .dvalid(dvalid)
  );

  residue_stage stage1 (.samp(s1_samp), .amp(s1_amp), .fb(s1_fb), .vin(vin), .out(out1), .hi(hi1), .lo(lo1));
  residue_stage stage2 (.samp(s2_samp), .amp(s2_amp), .fb(s2_fb), .vin(out1), .out(out2), .hi(hi2), .lo(lo2));

  // PARAMETERS
  // +model_params=FILE gives "stage.name value" lines in volts and
  // nanoseconds. With none the model is ideal and noiseless.
  string path, name;
  real   value;
  integer file, fields, seed;

  task automatic set(input string key, input real number);
    if (key == "vcm") begin stage1.vcm = number; stage2.vcm = number; end
    else if (key == "vrp") begin stage1.vrp = number; stage2.vrp = number; end
    else if (key == "vrn") begin stage1.vrn = number; stage2.vrn = number; end
    else if (key == "vthp") begin stage1.vthp = number; stage2.vthp = number; end
    else if (key == "vthn") begin stage1.vthn = number; stage2.vthn = number; end
    else if (key == "stage1.c1a") stage1.c1a = number;
    else if (key == "stage1.c1b") stage1.c1b = number;
    else if (key == "stage1.error_low") stage1.error_low = number;
    else if (key == "stage1.error_mid") stage1.error_mid = number;
    else if (key == "stage1.error_high") stage1.error_high = number;
    else if (key == "stage1.level_low") stage1.level_low = number;
    else if (key == "stage1.level_high") stage1.level_high = number;
    else if (key == "stage1.shift_first") stage1.shift_first = number;
    else if (key == "stage1.shift_feedback") stage1.shift_feedback = number;
    else if (key == "stage1.shift_later") stage1.shift_later = number;
    else if (key == "stage1.shift_last") stage1.shift_last = number;
    else if (key == "stage1.shift_feedback_split") stage1.feedback_split = number;
    else if (key == "stage1.shift_later_split") stage1.later_split = number;
    else if (key == "stage1.slew") stage1.slew = number;
    else if (key == "stage1.tau") stage1.tau = number;
    else if (key == "stage1.dead") stage1.dead = number;
    else if (key == "stage1.droop") stage1.droop = number;
    else if (key == "stage1.sigma_sample") stage1.sigma_sample = number;
    else if (key == "stage1.sigma_amp") stage1.sigma_amp = number;
    else if (key == "stage2.c1a") stage2.c1a = number;
    else if (key == "stage2.c1b") stage2.c1b = number;
    else if (key == "stage2.error_low") stage2.error_low = number;
    else if (key == "stage2.error_mid") stage2.error_mid = number;
    else if (key == "stage2.error_high") stage2.error_high = number;
    else if (key == "stage2.level_low") stage2.level_low = number;
    else if (key == "stage2.level_high") stage2.level_high = number;
    else if (key == "stage2.shift_later") stage2.shift_later = number;
    else if (key == "stage2.sigma_sample") stage2.sigma_sample = number;
    else if (key == "stage2.sigma_amp") stage2.sigma_amp = number;
    else $fatal(1, "addicyc_model: unknown parameter %0s", key);
  endtask

  initial begin
    stage1.last = 4;
    if ($value$plusargs("model_seed=%d", seed)) begin
      stage1.seed = seed;
      stage2.seed = seed + 1;
    end
    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "addicyc_model: cannot open %0s", path);
      while (!$feof(file)) begin
        fields = $fscanf(file, "%s %f\n", name, value);
        if (fields == 2) set(name, value);
        else if (fields != -1) $fatal(1, "addicyc_model: unreadable line in %0s", path);
      end
      $fclose(file);
    end
  end

endmodule
