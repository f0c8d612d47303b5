// ============================================================================
// legato_ctrl_tb.sv    schedule, decision and reset checks of legato_ctrl
// ============================================================================

`timescale 1ns / 1ps

module legato_ctrl_tb;

  // --------------------------------------------------------------------------
  // Clock timing
  // --------------------------------------------------------------------------
  localparam realtime Period   = 3846.15;
  localparam realtime Gap      = 10.0;
  localparam realtime High     = Period / 2 - Gap;
  localparam realtime Settle   = 1.0;
  localparam realtime QDelay   = 1.0;

  localparam int Conversions   = 40;
  localparam int NoEvent       = 0;
  localparam int AtPhi1        = 1;
  localparam int AtGap         = 2;
  localparam int AtPhi2        = 3;

  // --------------------------------------------------------------------------
  // Expected schedule, bit k set when the mode is on in cycle k
  // --------------------------------------------------------------------------
  localparam logic [12:0] C0   = 13'h0001;
  localparam logic [12:0] C1   = 13'h0002;
  localparam logic [12:0] C12  = 13'h1000;
  localparam logic [12:0] Odd  = 13'h0AAA;
  localparam logic [12:0] Even = 13'h0554;

  localparam int N2 = 11;
  localparam int N1 = 12;

  logic [12:0] phi2_mask [N2];
  logic [12:0] phi1_mask [N1];
  string       phi2_name [N2];
  string       phi1_name [N1];

  initial begin
    phi2_mask[0]  = C12;              phi2_name[0]  = "rst_p2";
    phi2_mask[1]  = C12;              phi2_name[1]  = "atrk_p2";
    phi2_mask[2]  = Odd | C12;        phi2_name[2]  = "atop_p2";
    phi2_mask[3]  = C0 | Odd;         phi2_name[3]  = "asmp_p2";
    phi2_mask[4]  = C0 | Odd | Even;  phi2_name[4]  = "afb_p2";
    phi2_mask[5]  = C0 | Even;        phi2_name[5]  = "asum_p2";
    phi2_mask[6]  = Even;             phi2_name[6]  = "aref_p2";
    phi2_mask[7]  = C0 | Even | C12;  phi2_name[7]  = "bsmp_p2";
    phi2_mask[8]  = C0 | Odd | Even | C12; phi2_name[8]  = "bfb_p2";
    phi2_mask[9]  = Odd;              phi2_name[9]  = "bsum_p2";
    phi2_mask[10] = Odd;              phi2_name[10] = "bref_p2";

    phi1_mask[0]  = C0;               phi1_name[0]  = "rst_p1";
    phi1_mask[1]  = C0;               phi1_name[1]  = "atrk_p1";
    phi1_mask[2]  = C0;               phi1_name[2]  = "atop_p1";
    phi1_mask[3]  = C1;               phi1_name[3]  = "asmp_p1";
    phi1_mask[4]  = Odd;              phi1_name[4]  = "afb_p1";
    phi1_mask[5]  = Odd;              phi1_name[5]  = "asum_p1";
    phi1_mask[6]  = Odd & ~C1;        phi1_name[6]  = "aref_p1";
    phi1_mask[7]  = Even | C12;       phi1_name[7]  = "bfb_p1";
    phi1_mask[8]  = Even | C12;       phi1_name[8]  = "bsum_p1";
    phi1_mask[9]  = Even | C12;       phi1_name[9]  = "bref_p1";
    phi1_mask[10] = Even;             phi1_name[10] = "alat_p1";
    phi1_mask[11] = Odd;              phi1_name[11] = "blat_p1";
  end

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------
  logic        PH1, PH2, RST_N, Q;
  logic        rst_p2, atrk_p2, atop_p2, asmp_p2, afb_p2, asum_p2, aref_p2;
  logic        bsmp_p2, bfb_p2, bsum_p2, bref_p2;
  logic        rst_p1, atrk_p1, atop_p1, asmp_p1, afb_p1, asum_p1, aref_p1;
  logic        bfb_p1, bsum_p1, bref_p1, alat_p1, blat_p1;
  logic [11:0] D;
  logic        DVALID;

  legato_ctrl dut (.*);

  logic [N2-1:0] phi2_out;
  logic [N1-1:0] phi1_out;

  assign phi2_out = {rst_p2, atrk_p2, atop_p2, asmp_p2, afb_p2, asum_p2, aref_p2,
                     bsmp_p2, bfb_p2, bsum_p2, bref_p2};
  assign phi1_out = {rst_p1, atrk_p1, atop_p1, asmp_p1, afb_p1, asum_p1, aref_p1,
                     bfb_p1, bsum_p1, bref_p1, alat_p1, blat_p1};

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------
  // cycle is -1 while the converter idles in reset or in the release latency.
  int          cycle;
  bit          released;
  int          ph2_since_release;
  int          ph1_after_sync;
  bit          started;
  logic [11:0] word;
  logic [11:0] exp_d;
  logic        exp_dvalid;

  int          failures;
  int          reset_unknowns;
  int          checks;
  int          words_seen;
  bit          reset_seen;
  realtime     reset_time;
  integer      seed;

  task automatic model_reset();
    released          = 1'b0;
    ph2_since_release = 0;
    ph1_after_sync    = 0;
    cycle             = -1;
    started           = 1'b0;
    exp_d             = '0;
    exp_dvalid        = 1'b0;
  endtask

  task automatic model_ph1_rise();
    if (released && ph2_since_release >= 2) ph1_after_sync++;
    if (cycle >= 0) begin
      cycle = (cycle + 1) % 13;
    end else if (ph1_after_sync == 2) begin
      cycle = 0;
    end
    if (cycle == 0) started = 1'b1;
  endtask

  task automatic model_ph2_rise();
    if (released) ph2_since_release++;
    if (started && cycle >= 1) word[12 - cycle] = Q;
    exp_dvalid = started && cycle == 12;
    if (exp_dvalid) begin
      exp_d = word;
      words_seen++;
    end
  endtask

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  task automatic check_outputs(input int phase, input string where);
    int k1, k2;

    k2 = (cycle < 0) ? 12 : cycle;
    if (phase == 1) k1 = (cycle < 0) ? 0 : cycle;
    else            k1 = (cycle < 0) ? 0 : (cycle + 1) % 13;

    checks++;
    if ((^{phi2_out, phi1_out, D, DVALID}) === 1'bx) begin
      reset_unknowns++;
      $display("%t %s: unknown output %b %b %b %b", $realtime, where,
               phi2_out, phi1_out, D, DVALID);
    end

    for (int i = 0; i < N2; i++) begin
      if (phi2_out[N2 - 1 - i] !== phi2_mask[i][k2]) begin
        failures++;
        $display("%t %s cycle %0d: %s = %b, expected %b", $realtime, where, cycle,
                 phi2_name[i], phi2_out[N2 - 1 - i], phi2_mask[i][k2]);
      end
    end
    for (int i = 0; i < N1; i++) begin
      if (phi1_out[N1 - 1 - i] !== phi1_mask[i][k1]) begin
        failures++;
        $display("%t %s cycle %0d: %s = %b, expected %b", $realtime, where, cycle,
                 phi1_name[i], phi1_out[N1 - 1 - i], phi1_mask[i][k1]);
      end
    end

    if (DVALID !== exp_dvalid) begin
      failures++;
      $display("%t %s cycle %0d: DVALID = %b, expected %b", $realtime, where, cycle,
               DVALID, exp_dvalid);
    end
    if (D !== exp_d) begin
      failures++;
      $display("%t %s cycle %0d: D = %b, expected %b", $realtime, where, cycle, D, exp_d);
    end
  endtask

  // Reset asserts without a clock edge, so the outputs are checked at once.
  task automatic apply_reset(input logic value, input int phase);
    RST_N = value;
    if (!value) begin
      reset_seen = 1'b1;
      reset_time = $realtime;
      model_reset();
      #(Settle);
      check_outputs(phase, "reset asserted");
    end else begin
      released = 1'b1;
    end
  endtask

  // --------------------------------------------------------------------------
  // Qualifier timing
  // --------------------------------------------------------------------------
  // phi2 modes are clocked on PH1 rising and phi1 modes on PH2 rising, so each
  // may move only while its clock phase is high. D and DVALID move on PH2.
  // Reset is the one exception.
  always @(phi2_out) begin
    if (reset_seen && $realtime != reset_time && PH1 !== 1'b1) begin
      failures++;
      $display("%t phi2 modes moved with PH1 low: %b", $realtime, phi2_out);
    end
  end

  always @(phi1_out) begin
    if (reset_seen && $realtime != reset_time && PH2 !== 1'b1) begin
      failures++;
      $display("%t phi1 modes moved with PH2 low: %b", $realtime, phi1_out);
    end
  end

  always @(D or DVALID) begin
    if (reset_seen && $realtime != reset_time && PH2 !== 1'b1) begin
      failures++;
      $display("%t D or DVALID moved with PH2 low", $realtime);
    end
  end

  // --------------------------------------------------------------------------
  // One clock cycle, phi1 then phi2
  // --------------------------------------------------------------------------
  // Q changes just after PH1 falls, as the converter's decision register
  // drives it, so a decision taken at the end of phi1 gets the previous
  // cycle's value. The outputs are also checked early and late in each gap.
  task automatic run_cycle(input int event_at, input logic event_value);
    model_ph1_rise();
    PH1 = 1'b1;
    #(Settle);
    if (reset_seen) check_outputs(1, "phi1 start");
    #(High / 2 - Settle);
    if (event_at == AtPhi1) apply_reset(event_value, 1);
    #(High / 2 - Settle - ((event_at == AtPhi1 && !event_value) ? Settle : 0));
    if (reset_seen) check_outputs(1, "phi1 end");
    #(Settle);
    PH1 = 1'b0;

    // gap after phi1
    #(QDelay);
    Q = $random(seed);
    #(Settle);
    if (reset_seen) check_outputs(1, "gap after phi1 start");
    #(Gap / 2 - QDelay - Settle);
    if (event_at == AtGap) apply_reset(event_value, 1);
    #(Gap / 2 - Settle - ((event_at == AtGap && !event_value) ? Settle : 0));
    if (reset_seen) check_outputs(1, "gap after phi1 end");
    #(Settle);

    model_ph2_rise();
    PH2 = 1'b1;
    #(Settle);
    if (reset_seen) check_outputs(2, "phi2 start");
    #(High / 2 - Settle);
    if (event_at == AtPhi2) apply_reset(event_value, 2);
    #(High / 2 - Settle - ((event_at == AtPhi2 && !event_value) ? Settle : 0));
    if (reset_seen) check_outputs(2, "phi2 end");
    #(Settle);
    PH2 = 1'b0;

    // gap after phi2
    #(Settle);
    if (reset_seen) check_outputs(2, "gap after phi2 start");
    #(Gap - 2 * Settle);
    if (reset_seen) check_outputs(2, "gap after phi2 end");
    #(Settle);
  endtask

  task automatic run_cycles(input int count);
    for (int i = 0; i < count; i++) run_cycle(NoEvent, 1'b0);
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  initial begin
    int expected_words;

    if (!$value$plusargs("seed=%d", seed)) seed = 20251;
    failures       = 0;
    reset_unknowns = 0;
    checks         = 0;
    words_seen     = 0;
    reset_seen     = 1'b0;
    reset_time     = -1.0;
    word           = '0;
    PH1            = 1'b0;
    PH2            = 1'b0;
    Q              = 1'b0;
    RST_N          = 1'bx;
    model_reset();

    // power-up reset with the clocks stopped
    #(Gap);
    apply_reset(1'b0, 2);
    #(Gap);

    // idle, then release in phi1
    run_cycles(3);
    run_cycle(AtPhi1, 1'b1);
    run_cycles(4 + 13 * Conversions);

    // reset in the middle of a conversion, release in phi2
    run_cycles(6);
    run_cycle(AtPhi1, 1'b0);
    run_cycles(2);
    run_cycle(AtPhi2, 1'b1);
    run_cycles(4 + 13 * 3);

    // reset in a gap, release in a gap
    run_cycles(9);
    run_cycle(AtGap, 1'b0);
    run_cycle(NoEvent, 1'b0);
    run_cycle(AtGap, 1'b1);
    run_cycles(4 + 13 * 3);

    expected_words = Conversions + 3 + 3;
    if (words_seen != expected_words) begin
      failures++;
      $display("conversions flagged %0d, expected %0d", words_seen, expected_words);
    end

    $display("checks = %0d", checks);
    $display("conversions = %0d", words_seen);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failures != 0 || reset_unknowns != 0) begin
      $fatal(1, "legato_ctrl_tb failed");
    end
    $finish;
  end

endmodule
