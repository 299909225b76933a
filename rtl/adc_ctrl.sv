// Twelve-phase sequencer and redundant-to-binary correction of the two-stage cyclic converter.
`timescale 1ns/1ps
module adc_ctrl (
  input  logic       clk,        // gated 6 MHz clock from the phase driver
  input  logic       rst_n,      // RST_N and the power-down synchroniser
  input  logic       en,
  input  logic       hi1,        // latched decisions of stage 1
  input  logic       lo1,
  input  logic       hi2,        // latched decisions of stage 2
  input  logic       lo2,
  output logic       s1_samp,
  output logic       s1_amp,
  output logic       s1_fb,
  output logic       s1_top,     // C1 top plates on X1
  output logic       s1_bot,     // C2 bottom plate on OUT1
  output logic       s1_cmp,     // stage-1 pair strobes in this phase
  output logic       s2_samp,
  output logic       s2_amp,
  output logic       s2_fb,
  output logic       s2_top,
  output logic       s2_bot,
  output logic       s2_cmp,
  output logic [9:0] dout,
  output logic       dvalid
);

  localparam logic [3:0] LAST_PHASE = 4'd11;
  localparam logic [3:0] IDLE = 4'd12;  // every switch open, as in reset

  logic [3:0] phase;
  logic [3:0] next_phase;
  logic       enabled;                // en at the last edge
  logic [3:0] hi_first, lo_first;     // d1..d4 of the sample in stage 1
  logic       sample_first;           // stage 1 holds a real sample
  logic [9:0] hi_code, lo_code;       // d1..d10 of the sample in stage 2
  logic       sample_second;          // stage 2 holds a real sample, code not out yet
  logic       next_sample_first;
  logic       next_sample_second;

  // PHASE DECODE
  // The sampling edge is the 2-to-3 edge. Reset leaves the sequence in IDLE
  // and the first edge after it starts phase 0, so the first sample is taken
  // at the fourth clock edge after rst_n rises.
  function automatic logic [11:0] decode(input logic [3:0] p);
    logic [11:0] s;
    s = '0;
    s[0]  = (p == 4'd11) || (p <= 4'd2);                            // s1_samp
    s[1]  = (p == 4'd3) || (p == 4'd5) || (p == 4'd7) || (p >= 4'd9 && p <= 4'd10);
    s[2]  = (p == 4'd4) || (p == 4'd6) || (p == 4'd8);              // s1_fb
    s[3]  = s[0] || s[1];                                           // s1_top
    s[4]  = s[1] || s[2];                                           // s1_bot
    s[5]  = (p == 4'd3) || (p == 4'd5) || (p == 4'd7) || (p == 4'd9);
    s[6]  = (p == 4'd9) || (p == 4'd10);                            // s2_samp
    s[7]  = (p == 4'd11) || (p == 4'd1) || (p == 4'd3) || (p == 4'd5) || (p == 4'd7);
    s[8]  = (p == 4'd0) || (p == 4'd2) || (p == 4'd4) || (p == 4'd6) || (p == 4'd8);
    s[9]  = s[6] || s[7];                                           // s2_top
    s[10] = s[7] || s[8];                                           // s2_bot
    s[11] = s[7] || (p == 4'd9);                                    // s2_cmp
    return s;
  endfunction

  // SEQUENCE CONTROL
  // Only the registered copy of en steers the sequence, so an en edge near
  // the clock cannot split one decision between flip-flops. It resets to 1,
  // so the sequence starts at the first edge after reset whatever en is. A
  // sampling edge takes a real sample only while enabled. Otherwise the
  // sequence runs on until the code of every real sample is out, then idles.
  always_comb begin
    next_sample_first  = sample_first;
    next_sample_second = sample_second;
    case (phase)
      4'd2:       next_sample_first = enabled;
      4'd9:       next_sample_second = 1'b0;
      LAST_PHASE: begin
        next_sample_first  = 1'b0;
        next_sample_second = sample_first;
      end
      default: ;
    endcase
  end

  always_comb begin
    if (phase == IDLE)
      next_phase = enabled ? 4'd0 : IDLE;
    else if (!enabled && !next_sample_first && !next_sample_second)
      next_phase = IDLE;
    else
      next_phase = (phase == LAST_PHASE) ? 4'd0 : phase + 4'd1;
  end

  // SEQUENCE
  // Switch states are registered, so every phase-driver input changes once,
  // just after the clock edge, while the driver's blanking window is open.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= IDLE;
      enabled       <= 1'b1;
      sample_first  <= 1'b0;
      sample_second <= 1'b0;
      {s2_cmp, s2_bot, s2_top, s2_fb, s2_amp, s2_samp,
       s1_cmp, s1_bot, s1_top, s1_fb, s1_amp, s1_samp} <= '0;
    end else begin
      phase         <= next_phase;
      enabled       <= en;
      sample_first  <= next_sample_first;
      sample_second <= next_sample_second;
      {s2_cmp, s2_bot, s2_top, s2_fb, s2_amp, s2_samp,
       s1_cmp, s1_bot, s1_top, s1_fb, s1_amp, s1_samp} <= decode(next_phase);
    end
  end

  // DECISION CAPTURE
  // A decision is registered at the edge that ends the phase in which its
  // pair strobed. Stage 1 gives d1..d4 in phases 3, 5, 7 and 9, stage 2 gives
  // d5 in phase 11 and d6..d10 in phases 1, 3, 5, 7 and 9. Stage 2 takes over
  // the sample's d1..d5 as phase 0 begins.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_first <= '0;
      lo_first <= '0;
      hi_code  <= '0;
      lo_code  <= '0;
    end else begin
      case (phase)
        4'd3: begin hi_first[3] <= hi1; lo_first[3] <= lo1; end
        4'd5: begin hi_first[2] <= hi1; lo_first[2] <= lo1; end
        4'd7: begin hi_first[1] <= hi1; lo_first[1] <= lo1; end
        4'd9: begin hi_first[0] <= hi1; lo_first[0] <= lo1; end
        default: ;
      endcase
      case (phase)
        4'd1: begin hi_code[4] <= hi2; lo_code[4] <= lo2; end
        4'd3: begin hi_code[3] <= hi2; lo_code[3] <= lo2; end
        4'd5: begin hi_code[2] <= hi2; lo_code[2] <= lo2; end
        4'd7: begin hi_code[1] <= hi2; lo_code[1] <= lo2; end
        default: ;
      endcase
      if (next_phase == 4'd0) begin
        hi_code <= {hi_first, hi2, 5'd0};
        lo_code <= {lo_first, lo2, 5'd0};
      end
    end
  end

  // CORRECTION
  // D = sum of (hi - lo) * 2^(10 - i) = hi_code - lo_code, and DOUT = (D + 1024) / 2.
  // d10 is taken straight from the pair as phase 9 ends.
  logic [10:0] corrected;
  assign corrected = {1'b0, hi_code[9:1], hi2} - {1'b0, lo_code[9:1], lo2} + 11'd1024;

  // DVALID is high for the one clock after a real sample's code is loaded.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout   <= '0;
      dvalid <= 1'b0;
    end else if (phase == 4'd9) begin
      dout   <= corrected[10:1];
      dvalid <= sample_second;
    end else begin
      dvalid <= 1'b0;
    end
  end

endmodule
