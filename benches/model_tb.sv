// Runs the model on a list of inputs from the earliest wake-up and writes one code a line.
`timescale 1ns/1ps
module model_tb;

  localparam real PERIOD = 166.6667;
  localparam real START = 100.0;

  logic       clk = 1'b0, pd = 1'b1, en = 1'b1, rst_n = 1'b1;
  real        vin;
  logic [9:0] dout;
  logic       dvalid;

  addicyc_model dut (.clk(clk), .pd(pd), .en(en), .rst_n(rst_n), .vin(vin), .dout(dout), .dvalid(dvalid));

  string  inputs_path, codes_path;
  integer inputs_file, codes_file, count, taken, written, cycles;
  real    inputs [$];
  real    value;

  // INPUTS
  initial begin
    if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "model_tb: no +inputs=FILE");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_tb: no +codes=FILE");
    inputs_file = $fopen(inputs_path, "r");
    if (inputs_file == 0) $fatal(1, "model_tb: cannot open %0s", inputs_path);
    while ($fscanf(inputs_file, "%f\n", value) == 1) inputs.push_back(value);
    if (!$feof(inputs_file)) $fatal(1, "model_tb: unreadable line in %0s", inputs_path);
    $fclose(inputs_file);
    if (inputs.size() == 0) $fatal(1, "model_tb: %0s holds no input", inputs_path);
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "model_tb: cannot write %0s", codes_path);
    vin = inputs[0];
    taken = 0;
    written = 0;
    cycles = 0;
  end

  // CLOCK AND RELEASE
  // As in the convert deck: PD falls 5 ns before the third edge, the
  // earliest first sample.
  initial begin
    #(START);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial #(START + 3 * PERIOD - 5.0) pd = 1'b0;

  // VIN steps half a conversion after each sampling edge. The reset's
  // change from X to 0 is not one.
  logic sampling = 1'b0;
  always @(posedge dut.s1_samp) sampling = 1'b1;
  always @(negedge dut.s1_samp) if (sampling) begin
    sampling = 1'b0;
    taken = taken + 1;
    if (taken < inputs.size()) #(6 * PERIOD) vin = inputs[taken];
  end

  // CODES
  always @(posedge clk) begin
    cycles = cycles + 1;
    if (dvalid) begin
      $fdisplay(codes_file, "%0d", dout);
      written = written + 1;
      if (written == inputs.size()) begin
        $fclose(codes_file);
        $display("model_tb: %0d codes", written);
        $finish;
      end
    end
    if (cycles > 12 * inputs.size() + 40) $fatal(1, "model_tb: %0d codes after %0d cycles", written, cycles);
  end

endmodule
