// ============================================================================
// legato_ctrl.sv    cycle counter, mode qualifiers and decision capture
// ============================================================================

`timescale 1ns / 1ps

module legato_ctrl (
  input  logic        PH1,
  input  logic        PH2,
  input  logic        RST_N,
  input  logic        Q,

  output logic        rst_p2,
  output logic        atrk_p2,
  output logic        atop_p2,
  output logic        asmp_p2,
  output logic        afb_p2,
  output logic        asum_p2,
  output logic        aref_p2,
  output logic        bsmp_p2,
  output logic        bfb_p2,
  output logic        bsum_p2,
  output logic        bref_p2,

  output logic        rst_p1,
  output logic        atrk_p1,
  output logic        atop_p1,
  output logic        asmp_p1,
  output logic        afb_p1,
  output logic        asum_p1,
  output logic        aref_p1,
  output logic        bfb_p1,
  output logic        bsum_p1,
  output logic        bref_p1,
  output logic        alat_p1,
  output logic        blat_p1,

  output logic [11:0] D,
  output logic        DVALID
);

  localparam logic [3:0] LastCycle = 4'd12;

  typedef struct packed {
    logic rst;
    logic atrk;
    logic atop;
    logic asmp;
    logic afb;
    logic asum;
    logic aref;
    logic bsmp;
    logic bfb;
    logic bsum;
    logic bref;
  } phi2_modes_t;

  typedef struct packed {
    logic rst;
    logic atrk;
    logic atop;
    logic asmp;
    logic afb;
    logic asum;
    logic aref;
    logic bfb;
    logic bsum;
    logic bref;
    logic alat;
    logic blat;
  } phi1_modes_t;

  // Reset values equal the phi2 modes of cycle 12 and the phi1 modes of
  // cycle 0, so the converter idles tracking the input with the OTA reset.
  localparam phi2_modes_t Phi2Idle = 11'b1_1_1_0_0_0_0_1_1_0_0;
  localparam phi1_modes_t Phi1Idle = 12'b1_1_1_0_0_0_0_0_0_0_0_0;

  // --------------------------------------------------------------------------
  // Reset release
  // --------------------------------------------------------------------------
  // RST_N asserts every register at once. Release is synchronised on PH2
  // first and then retimed on PH1, so the PH2 registers are already running
  // when the counter leaves cycle 12. The counter then enters cycle 0 on the
  // second PH1 rising edge after the second PH2 rising edge after RST_N rises.
  logic [1:0] rst_sync_p2_q;
  logic       rst_sync_p1_q;
  logic       rst_n_p2;
  logic       rst_n_p1;

  always_ff @(posedge PH2 or negedge RST_N) begin
    if (!RST_N) begin
      rst_sync_p2_q <= 2'b00;
    end else begin
      rst_sync_p2_q <= {rst_sync_p2_q[0], 1'b1};
    end
  end

  assign rst_n_p2 = rst_sync_p2_q[1];

  always_ff @(posedge PH1 or negedge RST_N) begin
    if (!RST_N) begin
      rst_sync_p1_q <= 1'b0;
    end else begin
      rst_sync_p1_q <= rst_n_p2;
    end
  end

  assign rst_n_p1 = rst_sync_p1_q;

  // --------------------------------------------------------------------------
  // Cycle counter
  // --------------------------------------------------------------------------
  logic [3:0] cycle_q, cycle_d;
  logic       running_q;

  assign cycle_d = (cycle_q >= LastCycle) ? 4'd0 : cycle_q + 4'd1;

  always_ff @(posedge PH1 or negedge rst_n_p1) begin
    if (!rst_n_p1) begin
      cycle_q   <= LastCycle;
      running_q <= 1'b0;
    end else begin
      cycle_q   <= cycle_d;
      running_q <= 1'b1;
    end
  end

  // --------------------------------------------------------------------------
  // Mode schedule
  // --------------------------------------------------------------------------
  phi2_modes_t phi2_d, phi2_q;
  phi1_modes_t phi1_d, phi1_q;

  // phi2 modes of cycle_d: rst atrk atop asmp afb asum aref bsmp bfb bsum bref
  // In cycle 12 B samples the reset OTA output, so it enters the next
  // conversion empty: a B left floating with the last residue would move its
  // top plate when it samples in cycle 0 and couple that move into A's input
  // sample.
  always_comb begin
    unique case (cycle_d)
      4'd0:                 phi2_d = 11'b0_0_0_1_1_1_0_1_1_0_0;
      4'd1, 4'd3, 4'd5,
      4'd7, 4'd9, 4'd11:    phi2_d = 11'b0_0_1_1_1_0_0_0_1_1_1;
      4'd2, 4'd4, 4'd6,
      4'd8, 4'd10:          phi2_d = 11'b0_0_0_0_1_1_1_1_1_0_0;
      LastCycle:            phi2_d = 11'b1_1_1_0_0_0_0_1_1_0_0;
      default:              phi2_d = Phi2Idle;
    endcase
  end

  // phi1 modes of cycle_d: rst atrk atop asmp afb asum aref bfb bsum bref alat blat
  always_comb begin
    unique case (cycle_d)
      4'd0:                 phi1_d = 12'b1_1_1_0_0_0_0_0_0_0_0_0;
      4'd1:                 phi1_d = 12'b0_0_0_1_1_1_0_0_0_0_0_1;
      4'd3, 4'd5, 4'd7,
      4'd9, 4'd11:          phi1_d = 12'b0_0_0_0_1_1_1_0_0_0_0_1;
      4'd2, 4'd4, 4'd6,
      4'd8, 4'd10:          phi1_d = 12'b0_0_0_0_0_0_0_1_1_1_1_0;
      LastCycle:            phi1_d = 12'b0_0_0_0_0_0_0_1_1_1_0_0;
      default:              phi1_d = Phi1Idle;
    endcase
  end

  // phi2 modes on PH1 rising, for the phi2 of the cycle that starts
  always_ff @(posedge PH1 or negedge rst_n_p1) begin
    if (!rst_n_p1) begin
      phi2_q <= Phi2Idle;
    end else begin
      phi2_q <= phi2_d;
    end
  end

  // phi1 modes on PH2 rising, for the phi1 of the next cycle
  always_ff @(posedge PH2 or negedge rst_n_p2) begin
    if (!rst_n_p2) begin
      phi1_q <= Phi1Idle;
    end else begin
      phi1_q <= phi1_d;
    end
  end

  // --------------------------------------------------------------------------
  // Decision capture
  // --------------------------------------------------------------------------
  // y_k is taken on PH2 rising in cycle k. The word is loaded in cycle 12 only
  // once the counter has passed cycle 0 since reset, so no partial conversion
  // is ever flagged.
  logic [10:0] decisions_q;
  logic [11:0] word_q;
  logic        valid_q;
  logic        last_cycle;

  assign last_cycle = (cycle_q == LastCycle);

  always_ff @(posedge PH2 or negedge rst_n_p2) begin
    if (!rst_n_p2) begin
      decisions_q <= '0;
      word_q      <= '0;
      valid_q     <= 1'b0;
    end else begin
      decisions_q <= {decisions_q[9:0], Q};
      valid_q     <= last_cycle && running_q;
      if (last_cycle && running_q) begin
        word_q <= {decisions_q, Q};
      end
    end
  end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------
  assign rst_p2  = phi2_q.rst;
  assign atrk_p2 = phi2_q.atrk;
  assign atop_p2 = phi2_q.atop;
  assign asmp_p2 = phi2_q.asmp;
  assign afb_p2  = phi2_q.afb;
  assign asum_p2 = phi2_q.asum;
  assign aref_p2 = phi2_q.aref;
  assign bsmp_p2 = phi2_q.bsmp;
  assign bfb_p2  = phi2_q.bfb;
  assign bsum_p2 = phi2_q.bsum;
  assign bref_p2 = phi2_q.bref;

  assign rst_p1  = phi1_q.rst;
  assign atrk_p1 = phi1_q.atrk;
  assign atop_p1 = phi1_q.atop;
  assign asmp_p1 = phi1_q.asmp;
  assign afb_p1  = phi1_q.afb;
  assign asum_p1 = phi1_q.asum;
  assign aref_p1 = phi1_q.aref;
  assign bfb_p1  = phi1_q.bfb;
  assign bsum_p1 = phi1_q.bsum;
  assign bref_p1 = phi1_q.bref;
  assign alat_p1 = phi1_q.alat;
  assign blat_p1 = phi1_q.blat;

  assign D      = word_q;
  assign DVALID = valid_q;

endmodule
