// Self-checking testbench of adc_ctrl inside the real-number model of the converter.
`timescale 1ns/1ps
module logic_tb;

  localparam real PERIOD = 1000.0 / 6;  // ns, 6 MHz
  localparam real VRN = 0.3;
  localparam real VCM = 0.55;
  localparam real VREF = 0.25;
  localparam real LSB = 0.5 / 1024;
  localparam real THRESHOLD = VREF / 4;
  localparam integer LATENCY = 19;       // gated edges from a sampling edge to its code
  localparam integer CYCLE_LIMIT = 120000;
  localparam integer SEED = 12345;
  localparam integer REPORTED = 40;      // failures printed in full

  // Roles of each phase from the conversion sequence: sample, amplify, feedback.
  localparam logic [95:0] STAGE1_ROLES = "SSSAFAFAFAAS";
  localparam logic [95:0] STAGE2_ROLES = "FAFAFAFAFSSA";

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic en = 1'b1;
  logic rst_n = 1'b0;
  real  vin = VCM;
  wire [9:0] dout;
  wire       dvalid;

  addicyc_model dut (.clk, .pd, .en, .rst_n, .vin, .dout, .dvalid);

  wire [11:0] switches = {dut.ctrl.s2_cmp, dut.ctrl.s2_bot, dut.ctrl.s2_top, dut.ctrl.s2_fb, dut.ctrl.s2_amp,
                          dut.ctrl.s2_samp, dut.ctrl.s1_cmp, dut.ctrl.s1_bot, dut.ctrl.s1_top, dut.ctrl.s1_fb,
                          dut.ctrl.s1_amp, dut.ctrl.s1_samp};
  wire gated_clock = dut.ctrl.clk;
  wire controller_reset_n = dut.ctrl.rst_n;

  always #(PERIOD / 2) clk = ~clk;

  integer failures = 0;
  integer unknown_bits = 0;
  integer codes = 0;
  integer seed = SEED;

  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= REPORTED) $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // IDEAL CONVERTER
  function automatic integer ideal_code(input real value);
    real position;
    position = $floor((value - VRN) / LSB + 0.25);
    if (position < 0) return 0;
    if (position > 1023) return 1023;
    return integer'(position);
  endfunction

  // The residue that decision number decides on, with ideal decisions before it.
  function automatic real residue_before(input real value, input integer decision);
    real residue;
    integer step;
    residue = value - VCM;
    for (step = 1; step < decision; step = step + 1)
      if (residue > THRESHOLD) residue = 2 * residue - VREF;
      else if (residue < -THRESHOLD) residue = 2 * residue + VREF;
      else residue = 2 * residue;
    return residue;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  function automatic logic [11:0] expected_switches(input integer phase);
    logic [7:0] role, previous;
    logic [11:0] expected;
    integer stage;
    expected = '0;
    if (phase >= 0) begin
      for (stage = 0; stage < 2; stage = stage + 1) begin
        role = (stage == 0 ? STAGE1_ROLES : STAGE2_ROLES) >> (8 * (11 - phase));
        previous = (stage == 0 ? STAGE1_ROLES : STAGE2_ROLES) >> (8 * (11 - (phase + 11) % 12));
        // a pair strobes as a sampling or feedback phase ends
        expected[6 * stage +: 6] = {previous == "F" || (previous == "S" && role != "S"),
                                    role == "A" || role == "F", role == "S" || role == "A",
                                    role == "F", role == "A", role == "S"};
      end
    end
    return expected;
  endfunction

  // EXPECTED SEQUENCE
  // Each gated edge after the controller's reset advances the phase, the
  // first to phase 0. A sampling edge (phase 2 to 3) takes a sample when EN
  // was high at the edge before it, and the code of that sample comes out 19
  // edges later. An edge after one with EN low that leaves no code due stops
  // the sequence with every switch open. From there, the first edge after one
  // with EN high starts phase 0.
  integer phase_expected = -1;           // -1 while idle or in reset
  logic   enable_seen = 1'b1;
  integer edges = 0;
  integer due_edge [$];
  real    due_vin [$];
  integer due_low [$], due_high [$], due_tolerance [$];
  logic   due_forced [$];
  logic   code_due = 1'b0;
  real    code_vin;
  integer code_low, code_high, code_tolerance;
  logic   code_forced;
  integer samples = 0;
  real    sample_time = 0;
  event   sample_taken;

  // check range of the next sample, set with its input
  integer next_low = 0, next_high = 1023, next_tolerance = 0;
  logic   next_forced = 1'b0;
  integer forced_codes = 0, moved_codes = 0, largest_move = 0;

  always @(posedge gated_clock or negedge controller_reset_n) begin
    if (controller_reset_n !== 1'b1) begin
      phase_expected = -1;
      enable_seen = 1'b1;
      code_due = 1'b0;
      due_edge.delete();
      due_vin.delete();
      due_low.delete();
      due_high.delete();
      due_tolerance.delete();
      due_forced.delete();
    end else begin
      edges = edges + 1;
      code_due = 1'b0;
      if (due_edge.size() != 0 && due_edge[0] == edges) begin
        code_due = 1'b1;
        code_vin = due_vin.pop_front();
        code_low = due_low.pop_front();
        code_high = due_high.pop_front();
        code_tolerance = due_tolerance.pop_front();
        code_forced = due_forced.pop_front();
        void'(due_edge.pop_front());
      end
      if (phase_expected == 2 && enable_seen) begin
        due_edge.push_back(edges + LATENCY);
        due_vin.push_back(vin);
        due_low.push_back(next_low);
        due_high.push_back(next_high);
        due_tolerance.push_back(next_tolerance);
        due_forced.push_back(next_forced);
        samples = samples + 1;
        sample_time = $realtime;
        -> sample_taken;
      end
      if (phase_expected < 0)
        phase_expected = enable_seen ? 0 : -1;
      else if (!enable_seen && due_edge.size() == 0)
        phase_expected = -1;
      else
        phase_expected = (phase_expected + 1) % 12;
      enable_seen = en;
    end
  end

  // OUTPUT CHECKS
  // In the middle of every clock phase.
  logic watching_unknowns = 1'b0;
  logic [22:0] observed;

  task automatic count_unknowns;
    integer bit_index;
    observed = {dout, dvalid, switches};
    for (bit_index = 0; bit_index < 23; bit_index = bit_index + 1)
      if (observed[bit_index] !== 1'b0 && observed[bit_index] !== 1'b1) unknown_bits = unknown_bits + 1;
  endtask

  always @(negedge controller_reset_n) begin
    watching_unknowns = 1'b1;
    #1 count_unknowns();
  end

  always @(negedge clk) begin
    integer expected;
    if (watching_unknowns) count_unknowns();
    if (controller_reset_n !== 1'b1) begin
      if (switches !== 12'd0 || dvalid !== 1'b0)
        fail($sformatf("switches %b and DVALID %b in reset", switches, dvalid));
    end else begin
      if (switches !== expected_switches(phase_expected))
        fail($sformatf("switches %b in phase %0d, %b expected", switches, phase_expected,
                       expected_switches(phase_expected)));
      if (code_due) begin
        expected = ideal_code(code_vin);
        if (dvalid !== 1'b1) begin
          fail($sformatf("no DVALID for the code of %.6f V", code_vin));
        end else begin
          codes = codes + 1;
          watching_unknowns = 1'b0;
          if (code_forced) begin
            forced_codes = forced_codes + 1;
            if (dout !== expected) moved_codes = moved_codes + 1;
            if (dout > expected && dout - expected > largest_move) largest_move = dout - expected;
            if (dout < expected && expected - dout > largest_move) largest_move = expected - dout;
          end
          if ($isunknown(dout) || dout + code_tolerance < expected || dout > expected + code_tolerance
              || dout < code_low || dout > code_high)
            fail($sformatf("code %0d for %.6f V, %0d expected within %0d and in %0d..%0d",
                           dout, code_vin, expected, code_tolerance, code_low, code_high));
        end
        code_due = 1'b0;
      end else if (dvalid !== 1'b0) begin
        fail($sformatf("DVALID %b with no code due, DOUT %0d", dvalid, dout));
      end
    end
  end

  // CLOCK LIMIT
  integer clock_cycles = 0;
  always @(posedge clk) begin
    clock_cycles = clock_cycles + 1;
    if (clock_cycles > CYCLE_LIMIT) begin
      $display("logic bench stopped: no end within %0d clock cycles", CYCLE_LIMIT);
      $fatal(1);
    end
  end

  // COMPARATORS NEVER READY
  // Both comparators of a pair are forced not fired from the middle of the
  // phase before its strobe to the middle of the phase after the edge at
  // which the decision was used, which covers the strobe, the decode's use
  // of the pair and the controller's capture.
  // Each stage has its own queues and its own process, because Icarus holds
  // no array of queues and a force names its net statically.
  real force_start1 [$], force_stop1 [$], force_start2 [$], force_stop2 [$];

  initial forever begin
    @(posedge clk);
    if (force_start1.size() != 0) begin
      if (force_start1[0] < $realtime) fail("a stage-1 force window starts in the past");
      else #(force_start1[0] - $realtime);
      force dut.hi1 = 1'b0;
      force dut.lo1 = 1'b0;
      #(force_stop1[0] - $realtime);
      release dut.hi1;
      release dut.lo1;
      void'(force_start1.pop_front());
      void'(force_stop1.pop_front());
    end
  end

  initial forever begin
    @(posedge clk);
    if (force_start2.size() != 0) begin
      if (force_start2[0] < $realtime) fail("a stage-2 force window starts in the past");
      else #(force_start2[0] - $realtime);
      force dut.hi2 = 1'b0;
      force dut.lo2 = 1'b0;
      #(force_stop2[0] - $realtime);
      release dut.hi2;
      release dut.lo2;
      void'(force_start2.pop_front());
      void'(force_stop2.pop_front());
    end
  end

  // Edges, counted in phases from the sampling edge, at which decisions
  // d1..d10 are strobed and after which the force may end.
  function automatic integer strobe_edge(input integer decision);
    return 2 * (decision - 1);
  endfunction

  function automatic integer last_use_edge(input integer decision);
    case (decision)
      4: return 8;                       // A4 lasts two phases
      5: return 9;
      10: return 19;
      default: return 2 * (decision - 1) + 1;
    endcase
  endfunction

  // Called 2.5 phases after the sampling edge before the forced sample's.
  task automatic request_force(input integer first, input integer last);
    real next_sample;
    next_sample = $realtime + 9.5 * PERIOD;
    if (first <= 4) begin
      force_start1.push_back(next_sample + (strobe_edge(first) - 0.5) * PERIOD);
      force_stop1.push_back(next_sample + (last_use_edge(last) + 0.5) * PERIOD);
    end else begin
      force_start2.push_back(next_sample + (strobe_edge(first) - 0.5) * PERIOD);
      force_stop2.push_back(next_sample + (last_use_edge(last) + 0.5) * PERIOD);
    end
  endtask

  // INPUT LISTS
  real    input_value [0:4095];
  integer input_tolerance [0:4095];
  integer input_low [0:4095], input_high [0:4095];
  integer input_first [0:4095], input_last [0:4095];   // forced decisions, 0 for none
  integer input_count = 0;

  task automatic add_input(input real value, input integer tolerance, input integer low, input integer high,
                           input integer first, input integer last);
    input_value[input_count] = value;
    input_tolerance[input_count] = tolerance;
    input_low[input_count] = low;
    input_high[input_count] = high;
    input_first[input_count] = first;
    input_last[input_count] = last;
    input_count = input_count + 1;
  endtask

  task automatic add_exact(input real value);
    add_input(value, 0, 0, 1023, 0, 0);
  endtask

  task automatic apply_input(input integer index);
    vin = input_value[index];
    next_tolerance = input_tolerance[index];
    next_low = input_low[index];
    next_high = input_high[index];
    next_forced = input_first[index] != 0;
    if (input_first[index] != 0) request_force(input_first[index], input_last[index]);
  endtask

  task automatic mid_phase;
    @(negedge clk);
    #20;
  endtask

  task automatic wait_idle;
    do @(negedge clk); while (phase_expected >= 0 || due_edge.size() != 0 || code_due || controller_reset_n !== 1'b1);
  endtask

  // Converts the list from an idle sequence and returns to idle. EN falls
  // just after the last sampling edge, so every input gives one code.
  task automatic run_inputs;
    integer index;
    apply_input(0);
    mid_phase();
    en = 1'b1;
    for (index = 1; index < input_count; index = index + 1) begin
      @(sample_taken);
      #(2.5 * PERIOD);
      apply_input(index);
    end
    @(sample_taken);
    mid_phase();
    en = 1'b0;
    wait_idle();
    next_tolerance = 0;
    next_low = 0;
    next_high = 1023;
    next_forced = 1'b0;
    input_count = 0;
  endtask

  // Fresh random inputs at every sample while free_running is set.
  logic free_running = 1'b0;
  always @(sample_taken) begin
    if (free_running) begin
      #(2.5 * PERIOD);
      vin = uniform(VRN, VRN + 2 * VREF);
    end
  end

  // The middle of phase number of the conversion whose sampling edge was
  // just taken, or of the tracking phases before the next one.
  task automatic at_phase(input integer phase);
    @(sample_taken);
    #(((phase >= 3 ? phase - 3 : phase + 9) + 0.5) * PERIOD + 20);
  endtask

  // CASE BOOKKEEPING
  integer case_failures, case_codes, case_forced, case_count = 0;
  string  case_name;

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = failures;
    case_codes = codes;
    case_forced = forced_codes;
    largest_move = 0;
  endtask

  task automatic end_case(input integer expected_codes);
    if (expected_codes >= 0 && codes - case_codes != expected_codes)
      fail($sformatf("%s gave %0d codes, %0d expected", case_name, codes - case_codes, expected_codes));
    if (forced_codes != case_forced)
      $display("case %-22s %5d codes %5d failures, forced codes moved by up to %0d", case_name,
               codes - case_codes, failures - case_failures, largest_move);
    else
      $display("case %-22s %5d codes %5d failures", case_name, codes - case_codes, failures - case_failures);
    case_count = case_count + 1;
  endtask

  task automatic expect_near(input string what, input real value, input real low, input real high);
    if (value < low || value > high)
      fail($sformatf("%s %.2f ns, outside %.2f..%.2f ns", what, value, low, high));
  endtask

  // CASES
  integer phase, decision, index, codes_before, taken, expected_codes, moved_before;
  real    release_time, first_sample;

  task automatic add_redundancy_inputs(input integer decision, input logic covered);
    integer added, attempts;
    real value, residue;
    added = 0;
    attempts = 0;
    while (added < 6 && attempts < 100000) begin
      attempts = attempts + 1;
      value = uniform(VRN, VRN + 2 * VREF);
      residue = residue_before(value, decision);
      if (covered ? (residue > THRESHOLD || residue < -THRESHOLD) && residue <= VREF / 2 && residue >= -VREF / 2
                 : residue > VREF / 2 || residue < -VREF / 2) begin
        // Decision di left out inside the redundancy moves the code by one at
        // most, and outside it by 2^(9 - i) for i < 10 and one for d10.
        add_input(value, covered || decision == 10 ? 1 : 1 << (9 - decision), 0, 1023, decision, decision);
        add_exact(uniform(VRN, VRN + 2 * VREF));
        added = added + 1;
      end
    end
    if (added < 6) fail($sformatf("no input found for decision %0d", decision));
  endtask

  // RESTART
  // From a release just made: the first sample within its window, no code
  // before that sample's is due, and one a conversion after it.
  task automatic expect_restart(input string pin, input real earliest, input real latest);
    release_time = $realtime;
    codes_before = codes;
    @(sample_taken);
    expect_near({"first sample after ", pin, " release"}, $realtime - release_time, earliest, latest);
    first_sample = $realtime;
    #(18 * PERIOD);
    if (codes != codes_before) fail({"a code came out before the first sample after ", pin, " release was due"});
    #(first_sample + 44 * PERIOD - $realtime);
    if (codes - codes_before != 3)
      fail($sformatf("%0d codes in the three conversions after %0s release", codes - codes_before, pin));
  endtask

  task automatic expect_moved(input string what);
    if (moved_codes == moved_before)
      fail($sformatf("no code moved with %s forced not fired", what));
    moved_before = moved_codes;
  endtask

  initial begin
    // RESET
    // Every output is watched from reset to the first code. PD is released
    // 5 ns before a clock edge, the earliest first sample.
    watching_unknowns = 1'b1;
    begin_case("reset and wake-up");
    vin = VRN + 729.25 * LSB;
    #400 rst_n = 1'b1;
    @(posedge clk);
    #(PERIOD - 5);
    pd = 1'b0;
    release_time = $realtime;
    @(sample_taken);
    expect_near("first sample after PD release", $realtime - release_time, 830, 1000);
    mid_phase();
    en = 1'b0;
    wait_idle();
    end_case(1);

    // DC INPUTS
    // The code centres of the convert deck.
    begin_case("dc inputs");
    add_input(VRN + 729.25 * LSB, 0, 729, 729, 0, 0);
    add_input(VRN + 2.25 * LSB, 0, 2, 2, 0, 0);
    add_input(VRN + 147.25 * LSB, 0, 147, 147, 0, 0);
    add_input(VRN + 293.25 * LSB, 0, 293, 293, 0, 0);
    add_input(VRN + 438.25 * LSB, 0, 438, 438, 0, 0);
    add_input(VRN + 584.25 * LSB, 0, 584, 584, 0, 0);
    add_input(VRN + 875.25 * LSB, 0, 875, 875, 0, 0);
    add_input(VRN + 1021.25 * LSB, 0, 1021, 1021, 0, 0);
    run_inputs();
    end_case(8);

    // RAMP
    // Half-code steps a tenth of a code from the transitions, then both ends.
    begin_case("ramp");
    for (index = 0; index < 2047; index = index + 1) add_exact(VRN + (0.5 * index + 0.1) * LSB);
    add_input(VRN, 0, 0, 0, 0, 0);
    add_input(VRN + 2 * VREF, 0, 1023, 1023, 0, 0);
    run_inputs();
    end_case(2049);

    // RANDOM INPUTS
    begin_case("random inputs");
    for (index = 0; index < 500; index = index + 1) add_exact(uniform(VRN, VRN + 2 * VREF));
    run_inputs();
    end_case(500);

    // ONE DECISION NEVER READY
    // Six inputs whose residue lies within the redundancy and six outside it
    // for each decision, each followed by an unforced input.
    moved_before = 0;
    for (decision = 1; decision <= 10; decision = decision + 1) begin
      begin_case($sformatf("d%0d never ready", decision));
      add_exact(VCM);
      add_redundancy_inputs(decision, 1'b1);
      add_redundancy_inputs(decision, 1'b0);
      run_inputs();
      end_case(25);
      expect_moved($sformatf("d%0d", decision));
    end

    // A PAIR NEVER READY FOR A WHOLE CONVERSION
    // Stage 1 left out makes stage 2 convert 16 (VIN - VCM), within one code
    // for |VIN - VCM| <= VREF / 16 and held to 480..543 beyond. Stage 2 left
    // out leaves D to d1..d4, whose error is the stage-1 residue over 16, up
    // to 64 steps of D or 32 codes.
    begin_case("stage 1 never ready");
    add_exact(VCM);
    for (index = 0; index < 10; index = index + 1) begin
      if (index < 6) add_input(uniform(VCM - VREF / 16, VCM + VREF / 16), 1, 0, 1023, 1, 4);
      else if (index < 8) add_input(uniform(VCM + VREF / 8, VCM + VREF), 1023, 480, 543, 1, 4);
      else add_input(uniform(VCM - VREF, VCM - VREF / 8), 1023, 480, 543, 1, 4);
      add_exact(uniform(VRN, VRN + 2 * VREF));
    end
    run_inputs();
    end_case(21);
    expect_moved("stage 1");

    begin_case("stage 2 never ready");
    add_exact(VCM);
    for (index = 0; index < 10; index = index + 1) begin
      add_input(uniform(VRN, VRN + 2 * VREF), 32, 0, 1023, 5, 10);
      add_exact(uniform(VRN, VRN + 2 * VREF));
    end
    run_inputs();
    end_case(21);
    expect_moved("stage 2");

    // POWER-DOWN AT EVERY PHASE
    // PD rises in the middle of each phase and is released a twelfth of a
    // clock period later each time. No code may come out until the first
    // sample after the release has been converted, and then one a conversion.
    free_running = 1'b1;
    mid_phase();
    en = 1'b1;
    for (phase = 0; phase < 12; phase = phase + 1) begin
      begin_case($sformatf("power-down in phase %0d", phase));
      @(sample_taken);
      at_phase(phase);
      pd = 1'b1;
      #(6 * PERIOD);
      @(posedge clk);
      #(phase * PERIOD / 12 + 1);
      pd = 1'b0;
      expect_restart("PD", 830, 1000);
      end_case(-1);
    end

    // RST_N PULSED IN EVERY PHASE
    // 30 ns low from the middle of the phase, released with the clock low.
    for (phase = 0; phase < 12; phase = phase + 1) begin
      begin_case($sformatf("RST_N in phase %0d", phase));
      @(sample_taken);
      at_phase(phase);
      rst_n = 1'b0;
      #30 rst_n = 1'b1;
      expect_restart("RST_N", 3.5 * PERIOD - 50 - 1, 3.5 * PERIOD - 50 + 1);
      end_case(-1);
    end

    // EN LOW IN EVERY PHASE
    // Long enough to idle: the samples already taken are converted, then
    // nothing until EN returns, and the first sampling edge is 4.5 periods
    // after EN rises in mid-phase (one edge to see it, four to sample).
    for (phase = 0; phase < 12; phase = phase + 1) begin
      begin_case($sformatf("EN low in phase %0d", phase));
      @(sample_taken);
      at_phase(phase);
      en = 1'b0;
      codes_before = codes;
      wait_idle();
      repeat (3) @(negedge clk);
      // A code is still due from each stage that holds a sample, stage 2
      // until phase 9 ends, and from the sample that ends phase 2 when EN
      // falls in phase 2, one edge too late to stop it.
      expected_codes = (phase <= 1 || phase >= 10) ? 1 : 2;
      if (codes - codes_before != expected_codes)
        fail($sformatf("%0d codes after EN fell, %0d expected", codes - codes_before, expected_codes));
      mid_phase();
      en = 1'b1;
      release_time = $realtime;
      @(sample_taken);
      expect_near("first sample after EN rose", $realtime - release_time,
                  4.5 * PERIOD - 20 - 1, 4.5 * PERIOD - 20 + 1);
      end_case(-1);
    end

    // EN LOW FOR ONE PHASE
    // Only a pulse over the edge that ends phase 1 drops a sample.
    for (phase = 0; phase < 12; phase = phase + 1) begin
      begin_case($sformatf("EN pulse in phase %0d", phase));
      @(sample_taken);
      at_phase(phase);
      first_sample = sample_time;
      taken = samples;
      en = 1'b0;
      mid_phase();
      en = 1'b1;
      #(first_sample + 36.5 * PERIOD - $realtime);
      if (samples - taken != (phase == 1 ? 2 : 3))
        fail($sformatf("%0d samples in three conversions", samples - taken));
      end_case(-1);
    end

    // EN LOW FOR TWELVE PHASES
    for (phase = 0; phase < 12; phase = phase + 1) begin
      begin_case($sformatf("EN 12 phases from %0d", phase));
      @(sample_taken);
      at_phase(phase);
      en = 1'b0;
      #(12 * PERIOD);
      en = 1'b1;
      repeat (3) @(sample_taken);
      end_case(-1);
    end

    free_running = 1'b0;
    mid_phase();
    en = 1'b0;
    wait_idle();

    // RESET WITH EN LOW
    // The sequence leaves reset into phase 0 for one clock, then idles with
    // no sample until EN rises.
    begin_case("RST_N with EN low");
    mid_phase();
    rst_n = 1'b0;
    #30 rst_n = 1'b1;
    taken = samples;
    repeat (24) @(negedge clk);
    if (samples != taken) fail("a sample was taken with EN low after reset");
    vin = VRN + 438.25 * LSB;
    next_low = 438;
    next_high = 438;
    mid_phase();
    en = 1'b1;
    release_time = $realtime;
    @(sample_taken);
    expect_near("first sample after EN rose", $realtime - release_time,
                4.5 * PERIOD - 20 - 1, 4.5 * PERIOD - 20 + 1);
    mid_phase();
    en = 1'b0;
    wait_idle();
    next_low = 0;
    next_high = 1023;
    end_case(1);

    $display("logic.failures = %0d", failures);
    $display("logic.unknown_outputs = %0d", unknown_bits);
    $display("logic bench complete: %0d cases, %0d codes", case_count, codes);
    $finish;
  end
endmodule
