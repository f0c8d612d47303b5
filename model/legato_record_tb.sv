// ============================================================================
// legato_record_tb.sv    decision record of the loop model and logic
// ============================================================================

`timescale 1ns / 1ps

module legato_record_tb;

  localparam realtime Period = 3846.15;
  localparam realtime Gap    = 10.0;
  localparam realtime Settle = 1.0;

  // --------------------------------------------------------------------------
  // Clock and phases
  // --------------------------------------------------------------------------
  logic CLK = 1'b0;
  logic PH1, PH2;

  always #(Period / 2) CLK = !CLK;

  legato_phases #(.Gap(Gap)) u_phases (.CLK(CLK), .PH1(PH1), .PH2(PH2));

  // --------------------------------------------------------------------------
  // Logic and loop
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

  // --------------------------------------------------------------------------
  // Input record
  // --------------------------------------------------------------------------
  real inputs [$];
  int  next_input;

  task automatic read_inputs(input string path);
    integer fd, status;
    real    value;
    string  line;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "legato_record_tb: cannot open %s", path);
    while (!$feof(fd)) begin
      status = $fscanf(fd, "%f", value);
      if (status == 1) begin
        inputs.push_back(value);
      end else if (!$feof(fd)) begin
        status = $fgets(line, fd);
        $fatal(1, "legato_record_tb: %s: input %0d is not a number: %s",
               path, inputs.size() + 1, line);
      end
    end
    $fclose(fd);
    if (inputs.size() == 0) $fatal(1, "legato_record_tb: %s holds no input", path);
  endtask

  // Each input is held until the loop has transferred it.
  always @(loop.input_taken) begin
    next_input++;
    loop.vin = (next_input < inputs.size()) ? inputs[next_input] : 0.0;
  end

  // --------------------------------------------------------------------------
  // Output records
  // --------------------------------------------------------------------------
  integer decisions_fd;
  integer words_fd;
  int     conversions = 0;

  task automatic write_conversion();
    for (int bit_index = 11; bit_index >= 0; bit_index--) begin
      $fwrite(decisions_fd, "%s%s", D[bit_index] ? "+1" : "-1", (bit_index > 0) ? " " : "\n");
    end
    $fwrite(words_fd, "%0d\n", $signed(Y));
    conversions++;
  endtask

  always @(posedge PH2) begin
    #(Settle);
    if (DVALID === 1'b1 && conversions < inputs.size()) begin
      if (YVALID !== 1'b1) $fatal(1, "legato_record_tb: YVALID low with DVALID");
      if ($isunknown({D, Y})) $fatal(1, "legato_record_tb: unknown D or Y in conversion %0d", conversions + 1);
      write_conversion();
    end
  end

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------
  initial begin
    string inputs_path, decisions_path, words_path;
    int    cycles;

    if (!$value$plusargs("inputs=%s", inputs_path))       $fatal(1, "legato_record_tb: +inputs=FILE missing");
    if (!$value$plusargs("decisions=%s", decisions_path)) $fatal(1, "legato_record_tb: +decisions=FILE missing");
    if (!$value$plusargs("words=%s", words_path))         $fatal(1, "legato_record_tb: +words=FILE missing");
    loop.parameters_from_plusargs();
    loop.check_parameters();
    read_inputs(inputs_path);

    decisions_fd = $fopen(decisions_path, "w");
    words_fd     = $fopen(words_path, "w");
    if (decisions_fd == 0 || words_fd == 0) $fatal(1, "legato_record_tb: cannot write the records");

    next_input = 0;
    loop.vin   = inputs[0];
    W_ADDR     = '0;
    W_DATA     = '0;
    W_WE       = 1'b0;
    RST_N      = 1'b0;

    // reset for three cycles, released in phi2
    repeat (3) @(posedge PH2);
    #(Period / 4);
    RST_N = 1'b1;

    // The first conversion ends about 17 cycles after the release.
    cycles = 0;
    while (conversions < inputs.size() && cycles < 13 * inputs.size() + 40) begin
      @(posedge CLK);
      cycles++;
    end
    @(posedge CLK);

    $fclose(decisions_fd);
    $fclose(words_fd);
    $display("conversions = %0d", conversions);
    $display("conflicts = %0d", loop.conflicts);
    if (conversions < inputs.size()) begin
      $fatal(1, "legato_record_tb: %0d of %0d conversions", conversions, inputs.size());
    end
    if (loop.conflicts != 0) $fatal(1, "legato_record_tb: the loop saw %0d switch conflicts", loop.conflicts);
    $finish;
  end

endmodule
