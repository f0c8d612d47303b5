// ============================================================================
// legato_logic_tb.sv    legato_top around the loop model, self-checking
// ============================================================================

`timescale 1ns / 1ps

module legato_logic_tb;

  // --------------------------------------------------------------------------
  // Clock timing and run length
  // --------------------------------------------------------------------------
  localparam realtime Period      = 3846.15;
  localparam realtime Gap         = 10.0;
  localparam realtime Settle      = 1.0;
  localparam realtime QWindow     = Gap / 2;

  localparam int      Conversions = 120;
  localparam int      Terms       = 12;
  localparam int      History     = 16;
  localparam int      ShownLimit  = 40;

  // --------------------------------------------------------------------------
  // Phases
  // --------------------------------------------------------------------------
  logic CLK = 1'b0;
  logic PH1, PH2;

  legato_phases #(.Gap(Gap)) u_phases (.CLK(CLK), .PH1(PH1), .PH2(PH2));

  // --------------------------------------------------------------------------
  // Device under test and loop model
  // --------------------------------------------------------------------------
  logic        RST_N;
  logic        Q;
  logic [3:0]  W_ADDR;
  logic [15:0] W_DATA;
  logic        W_WE;
  logic        rst_p2, atrk_p2, atop_p2, asmp_p2, afb_p2, asum_p2, aref_p2;
  logic        bsmp_p2, bfb_p2, bsum_p2, bref_p2;
  logic        rst_p1, atrk_p1, atop_p1, asmp_p1, afb_p1, asum_p1, aref_p1;
  logic        bfb_p1, bsum_p1, bref_p1, alat_p1, blat_p1;
  logic [11:0] D;
  logic        DVALID;
  logic [19:0] Y;
  logic        YVALID;

  legato_top dut (.*);

  legato_loop loop (.*);

  logic [10:0] phi2_modes;
  logic [11:0] phi1_modes;
  logic [33:0] word_outputs;
  logic [56:0] outputs;

  assign phi2_modes   = {rst_p2, atrk_p2, atop_p2, asmp_p2, afb_p2, asum_p2, aref_p2,
                         bsmp_p2, bfb_p2, bsum_p2, bref_p2};
  assign phi1_modes   = {rst_p1, atrk_p1, atop_p1, asmp_p1, afb_p1, asum_p1, aref_p1,
                         bfb_p1, bsum_p1, bref_p1, alat_p1, blat_p1};
  assign word_outputs = {D, DVALID, Y, YVALID};
  assign outputs      = {phi2_modes, phi1_modes, word_outputs};

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------
  int      failures       = 0;
  int      reset_unknowns = 0;
  int      checks         = 0;
  int      words_seen     = 0;
  int      conflicts_base = 0;
  bit      checking       = 1'b0;
  bit      writes_on      = 1'b0;
  realtime reset_time     = -1.0;
  realtime ph1_fall_time  = -1.0;
  bit      ph1_fell_last  = 1'b0;
  integer  stimulus_seed;
  integer  input_seed;

  task automatic fail(input string message);
    failures++;
    if (failures <= ShownLimit) $display("%t  %s", $realtime, message);
    if (failures == ShownLimit) $display("%t  further failures are counted, not shown", $realtime);
  endtask

  function automatic bit at_reset();
    return $realtime == reset_time;
  endfunction

  // Every output is counted once per check point while it is x or z.
  task automatic count_unknowns(input string where);
    int unknown;

    checks++;
    unknown = 0;
    for (int i = 0; i < $bits(outputs); i++) begin
      if ($isunknown(outputs[i])) unknown++;
    end
    if (unknown > 0) begin
      reset_unknowns += unknown;
      if (reset_unknowns == unknown) $display("%t  %s: %0d outputs unknown: %b", $realtime, where, unknown, outputs);
    end
  endtask

  // --------------------------------------------------------------------------
  // Clock
  // --------------------------------------------------------------------------
  // The outputs are sampled one settle time before every CLK edge, so the gap
  // checks can compare against the phase that has just ended.
  logic [56:0] before_edge;

  initial begin
    forever begin
      #(Period / 2 - Settle);
      before_edge = outputs;
      #(Settle);
      CLK = !CLK;
    end
  end

  always @(negedge PH1) begin
    ph1_fall_time = $realtime;
    ph1_fell_last = 1'b1;
  end

  always @(negedge PH2) ph1_fell_last = 1'b0;

  // --------------------------------------------------------------------------
  // Qualifier timing
  // --------------------------------------------------------------------------
  // phi2 modes are clocked on PH1 rising and phi1 modes on PH2 rising, so each
  // may move only while its clock phase is high, never in a gap and never in
  // the phase that it qualifies. The words move on PH2 rising.
  always @(phi2_modes) begin
    if (checking && !at_reset() && PH1 !== 1'b1) begin
      fail($sformatf("phi2 modes moved with PH1 low (PH2 = %b): %b", PH2, phi2_modes));
    end
  end

  always @(phi1_modes) begin
    if (checking && !at_reset() && PH2 !== 1'b1) begin
      fail($sformatf("phi1 modes moved with PH2 low (PH1 = %b): %b", PH1, phi1_modes));
    end
  end

  always @(word_outputs) begin
    if (checking && !at_reset() && PH2 !== 1'b1) begin
      fail($sformatf("D, DVALID, Y or YVALID moved with PH2 low (PH1 = %b)", PH1));
    end
  end

  // The comparator's register changes Q just after PH1 falls, and never later.
  always @(Q) begin
    if (checking && !(PH1 === 1'b0 && PH2 === 1'b0 && ph1_fell_last &&
                      $realtime - ph1_fall_time <= QWindow)) begin
      fail("Q moved other than just after PH1 fell");
    end
  end

  // three looks inside every gap, against the outputs just before the edge
  task automatic check_gap();
    realtime edge_time;

    edge_time = $realtime;
    #(Settle);
    repeat (3) begin
      if (checking && reset_time < edge_time - Settle && outputs !== before_edge) begin
        fail($sformatf("outputs moved inside a gap: %b, were %b", outputs, before_edge));
      end
      if ($realtime - edge_time < Gap - Settle) #(Gap / 2 - Settle);
    end
  endtask

  always @(CLK) check_gap();

  // --------------------------------------------------------------------------
  // Weights written through W_ADDR, W_DATA and W_WE
  // --------------------------------------------------------------------------
  logic [15:0] shadow  [Terms];
  logic [15:0] history [History][Terms];
  int          ph2_edges = 0;

  // reset values, 2^15 / 1.85^(i-1) rounded
  function automatic logic [15:0] nominal_weight(input int i);
    unique case (i)
      0:       return 16'h8000;
      1:       return 16'h4530;
      2:       return 16'h2566;
      3:       return 16'h1437;
      4:       return 16'h0aed;
      5:       return 16'h05e8;
      6:       return 16'h0331;
      7:       return 16'h01ba;
      8:       return 16'h00ef;
      9:       return 16'h0081;
      10:      return 16'h0046;
      default: return 16'h0026;
    endcase
  endfunction

  always @(negedge RST_N) begin
    for (int i = 0; i < Terms; i++) shadow[i] = nominal_weight(i);
  end

  always @(posedge PH1) begin
    if (W_WE === 1'b1 && W_ADDR < Terms) shadow[W_ADDR] = W_DATA;
  end

  // new traffic in the middle of every phi2, writes one time in three
  always @(posedge PH2) begin
    #(Period / 4);
    W_ADDR = $random(stimulus_seed);
    W_DATA = $random(stimulus_seed);
    W_WE   = writes_on && ($unsigned($random(stimulus_seed)) % 3 == 0);
  end

  // --------------------------------------------------------------------------
  // Inputs to the loop
  // --------------------------------------------------------------------------
  // mostly uniform over full scale, with the ends and zero now and then
  function automatic real next_input();
    int unsigned pick;

    pick = $unsigned($random(input_seed)) % 16;
    unique case (pick)
      0:       return 1.0;
      1:       return -1.0;
      2:       return 0.0;
      default: return 2.0 * (real'($unsigned($random(input_seed))) / 4294967295.0) - 1.0;
    endcase
  endfunction

  always @(loop.input_taken) loop.vin = next_input();

  // --------------------------------------------------------------------------
  // Words
  // --------------------------------------------------------------------------
  logic dvalid_before = 1'b0;

  // Term i was added on the PH2 edge Terms - 1 - i edges before the word's.
  function automatic logic [19:0] expected_y(input int word_edge);
    logic [19:0] sum;
    logic [19:0] weight;

    sum = '0;
    for (int i = 0; i < Terms; i++) begin
      weight = {4'b0000, history[(word_edge - (Terms - 1 - i)) % History][i]};
      sum    = D[Terms - 1 - i] ? sum + weight : sum - weight;
    end
    return sum;
  endfunction

  always @(posedge PH2) begin
    int word_edge;

    word_edge = ph2_edges;
    for (int i = 0; i < Terms; i++) history[word_edge % History][i] = shadow[i];
    ph2_edges++;

    #(Settle);
    if (checking) begin
      count_unknowns("phi2 start");
      if (YVALID !== DVALID) fail($sformatf("YVALID = %b with DVALID = %b", YVALID, DVALID));
      if (DVALID === 1'b1 && dvalid_before !== 1'b1) begin
        words_seen++;
        if (D !== loop.word || loop.word_time < $realtime - Period) begin
          fail($sformatf("D = %b, the loop decided %b", D, loop.word));
        end
        if (Y !== expected_y(word_edge)) begin
          fail($sformatf("Y = %h, expected %h from D = %b", Y, expected_y(word_edge), D));
        end
      end
    end
    dvalid_before = DVALID;
  end

  always @(posedge PH1) begin
    #(Settle);
    if (checking) count_unknowns("phi1 start");
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  task automatic wait_words(input int count);
    int target;

    target = words_seen + count;
    while (words_seen < target) @(posedge PH1);
  endtask

  task automatic assert_reset(input string where);
    RST_N      = 1'b0;
    reset_time = $realtime;
    writes_on  = 1'b0;
    W_WE       = 1'b0;
    #(Settle);
    if (!checking) begin
      checking       = 1'b1;
      conflicts_base = loop.conflicts;
    end
    count_unknowns(where);
  endtask

  task automatic release_reset();
    RST_N = 1'b1;
    repeat (3) @(posedge PH1);
    writes_on = 1'b1;
  endtask

  initial begin
    int inputs_expected;

    if (!$value$plusargs("seed=%d", stimulus_seed)) stimulus_seed = 20251;
    input_seed = stimulus_seed + 1;

    loop.set_parameter("gain_a",          1.846);
    loop.set_parameter("gain_b",          1.853);
    loop.set_parameter("ref_step_a",      0.868);
    loop.set_parameter("ref_step_b",      0.879);
    loop.set_parameter("offset_a",        0.004);
    loop.set_parameter("offset_b",        -0.006);
    loop.set_parameter("transfer_gain",   0.998);
    loop.set_parameter("transfer_offset", 0.003);
    loop.set_parameter("transfer_noise",  2.0e-4);
    loop.set_parameter("stage_noise",     3.0e-4);
    loop.set_parameter("sample_noise",    2.0e-4);
    loop.set_parameter("comp_offset",     0.012);
    loop.set_parameter("comp_noise",      1.0e-3);
    loop.set_parameter("seed",            stimulus_seed + 2);
    loop.check_parameters();

    loop.vin = next_input();
    RST_N    = 1'b1;
    W_ADDR   = '0;
    W_DATA   = '0;
    W_WE     = 1'b0;

    // clocks run on unknown registers, then reset in the middle of phi1
    repeat (2) @(posedge PH1);
    #(Period / 4);
    assert_reset("reset from unknown state");
    repeat (3) @(posedge PH2);
    #(Period / 4);
    release_reset();

    wait_words(Conversions);

    // reset in the middle of a conversion, in phi2, released in phi1
    repeat (6) @(posedge PH2);
    #(Period / 4);
    assert_reset("reset in a conversion");
    repeat (2) @(posedge PH1);
    #(Period / 4);
    release_reset();

    wait_words(Conversions);
    #(Settle);

    // Every conversion started is flagged except the one cut by reset.
    inputs_expected = words_seen + 1;
    if (loop.inputs != inputs_expected) begin
      fail($sformatf("the loop took %0d inputs for %0d words", loop.inputs, words_seen));
    end
    if (loop.conflicts != conflicts_base) begin
      fail($sformatf("the loop saw %0d switch conflicts", loop.conflicts - conflicts_base));
    end

    $display("checks = %0d", checks);
    $display("conversions = %0d", words_seen);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failures != 0 || reset_unknowns != 0) begin
      $fatal(1, "legato_logic_tb failed");
    end
    $finish;
  end

endmodule
