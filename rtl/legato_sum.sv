// ============================================================================
// legato_sum.sv    weight registers and accumulating weighted sum
// ============================================================================

`timescale 1ns / 1ps

module legato_sum (
  input  logic        PH1,
  input  logic        PH2,
  input  logic        RST_N,
  input  logic        Q,
  input  logic        rst_p1,
  input  logic [3:0]  W_ADDR,
  input  logic [15:0] W_DATA,
  input  logic        W_WE,
  output logic [19:0] Y,
  output logic        YVALID
);

  localparam int unsigned Terms = 12;
  localparam logic [3:0]  LastTerm = 4'(Terms - 1);

  // nominal weights, 2^15 / 1.85^(i-1) rounded
  function automatic logic [15:0] nominal_weight(input int unsigned i);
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

  // --------------------------------------------------------------------------
  // Reset release
  // --------------------------------------------------------------------------
  // Release is synchronised on PH2. The weight registers run on PH1, so their
  // reset also lifts half a cycle away from any of their clock edges.
  logic [1:0] rst_sync_q;
  logic       rst_n_p2;

  always_ff @(posedge PH2 or negedge RST_N) begin
    if (!RST_N) begin
      rst_sync_q <= 2'b00;
    end else begin
      rst_sync_q <= {rst_sync_q[0], 1'b1};
    end
  end

  assign rst_n_p2 = rst_sync_q[1];

  // --------------------------------------------------------------------------
  // Weight registers
  // --------------------------------------------------------------------------
  // Each register has its own clock gate, enabled by W_WE and its address.
  // The gate's latch closes as PH1 rises, so W_ADDR and W_WE need the same
  // setup to that edge as W_DATA.
  logic [15:0] weight_q [Terms];

  for (genvar i = 0; i < Terms; i++) begin : g_weight
    localparam logic [3:0] Address = 4'(i);

    logic enable;
    logic weight_clk;

    assign enable = W_WE && (W_ADDR == Address);

    sg13g2_lgcp_1 u_clock_gate (
      .GCLK (weight_clk),
      .CLK  (PH1),
      .GATE (enable)
    );

    always_ff @(posedge weight_clk or negedge rst_n_p2) begin
      if (!rst_n_p2) begin
        weight_q[i] <= nominal_weight(i);
      end else begin
        weight_q[i] <= W_DATA;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Term selection
  // --------------------------------------------------------------------------
  // rst_p1 is high in phi1 of cycle 0 and while the converter idles, so
  // the first term is taken on the PH2 edge of cycle 1.
  logic [3:0]  term_q;
  logic        busy_q;
  logic [15:0] weight;
  logic [19:0] addend;

  always_comb begin
    weight = '0;
    for (int i = 0; i < Terms; i++) begin
      if (term_q == 4'(i)) begin
        weight = weight_q[i];
      end
    end
  end

  assign addend = Q ? {4'b0000, weight} : -{4'b0000, weight};

  // --------------------------------------------------------------------------
  // Accumulator and output word
  // --------------------------------------------------------------------------
  // y_k is on Q at the PH2 edge of cycle k, the same edge that legato_ctrl
  // uses, and the last term lands with D and DVALID in cycle 12.
  logic [19:0] acc_q;
  logic [19:0] sum;
  logic [19:0] y_q;
  logic        yvalid_q;

  assign sum = (term_q == 4'd0) ? addend : acc_q + addend;

  always_ff @(posedge PH2 or negedge rst_n_p2) begin
    if (!rst_n_p2) begin
      term_q   <= 4'd0;
      busy_q   <= 1'b0;
      acc_q    <= '0;
      y_q      <= '0;
      yvalid_q <= 1'b0;
    end else begin
      yvalid_q <= 1'b0;
      if (rst_p1) begin
        term_q <= 4'd0;
        busy_q <= 1'b1;
      end else if (busy_q) begin
        acc_q  <= sum;
        term_q <= term_q + 4'd1;
        if (term_q == LastTerm) begin
          busy_q   <= 1'b0;
          y_q      <= sum;
          yvalid_q <= 1'b1;
        end
      end
    end
  end

  assign Y      = y_q;
  assign YVALID = yvalid_q;

endmodule
