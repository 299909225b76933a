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

  logic [3:0] phase;
  logic [3:0] next_phase;
  logic [3:0] hi_first, lo_first;   // d1..d4 of the sample in stage 1
  logic       sample_first;         // stage 1 holds a real sample
  logic [9:0] hi_code, lo_code;     // d1..d10 of the sample in stage 2
  logic       sample_second;

  // PHASE DECODE
  // The sampling edge is the 2-to-3 edge. After reset the phase is 11, so the
  // first sample is taken at the fourth clock edge after rst_n rises.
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

  assign next_phase = (phase == LAST_PHASE) ? 4'd0 : phase + 4'd1;

  // SEQUENCE
  // Switch states are registered, so every phase-driver input changes once,
  // just after the clock edge, while the driver's blanking window is open.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= LAST_PHASE;
      {s2_cmp, s2_bot, s2_top, s2_fb, s2_amp, s2_samp,
       s1_cmp, s1_bot, s1_top, s1_fb, s1_amp, s1_samp} <= '0;
    end else if (!en) begin
      phase <= LAST_PHASE;
      {s2_cmp, s2_bot, s2_top, s2_fb, s2_amp, s2_samp,
       s1_cmp, s1_bot, s1_top, s1_fb, s1_amp, s1_samp} <= '0;
    end else begin
      phase <= next_phase;
      {s2_cmp, s2_bot, s2_top, s2_fb, s2_amp, s2_samp,
       s1_cmp, s1_bot, s1_top, s1_fb, s1_amp, s1_samp} <= decode(next_phase);
    end
  end

  // DECISION CAPTURE
  // A decision is registered at the edge that ends the phase in which its
  // pair strobed. Stage 1 gives d1..d4 in phases 3, 5, 7 and 9, stage 2 gives
  // d5 in phase 11 and d6..d10 in phases 1, 3, 5, 7 and 9.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_first      <= '0;
      lo_first      <= '0;
      sample_first  <= 1'b0;
      hi_code       <= '0;
      lo_code       <= '0;
      sample_second <= 1'b0;
    end else if (!en) begin
      sample_first  <= 1'b0;
      sample_second <= 1'b0;
    end else begin
      case (phase)
        4'd3: begin
          hi_first[3]  <= hi1;
          lo_first[3]  <= lo1;
          sample_first <= 1'b1;
        end
        4'd5: begin hi_first[2] <= hi1; lo_first[2] <= lo1; end
        4'd7: begin hi_first[1] <= hi1; lo_first[1] <= lo1; end
        4'd9: begin hi_first[0] <= hi1; lo_first[0] <= lo1; end
        4'd11: begin
          hi_code       <= {hi_first, hi2, 5'd0};
          lo_code       <= {lo_first, lo2, 5'd0};
          sample_second <= sample_first;
          sample_first  <= 1'b0;
        end
        default: ;
      endcase
      case (phase)
        4'd1: begin hi_code[4] <= hi2; lo_code[4] <= lo2; end
        4'd3: begin hi_code[3] <= hi2; lo_code[3] <= lo2; end
        4'd5: begin hi_code[2] <= hi2; lo_code[2] <= lo2; end
        4'd7: begin hi_code[1] <= hi2; lo_code[1] <= lo2; end
        default: ;
      endcase
    end
  end

  // CORRECTION
  // D = sum of (hi - lo) * 2^(10 - i) = hi_code - lo_code, and DOUT = (D + 1024) / 2.
  logic [10:0] corrected;
  assign corrected = {1'b0, hi_code[9:1], hi2} - {1'b0, lo_code[9:1], lo2} + 11'd1024;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout   <= '0;
      dvalid <= 1'b0;
    end else if (phase == 4'd9 && en) begin
      dout   <= corrected[10:1];
      dvalid <= sample_second;
    end else begin
      dvalid <= 1'b0;
    end
  end

endmodule
