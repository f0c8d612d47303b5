// ============================================================================
// legato_top.sv    digital top, control logic and weighted sum
// ============================================================================

`timescale 1ns / 1ps

module legato_top (
  input  logic        PH1,
  input  logic        PH2,
  input  logic        RST_N,
  input  logic        Q,
  input  logic [3:0]  W_ADDR,
  input  logic [15:0] W_DATA,
  input  logic        W_WE,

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
  output logic        DVALID,
  output logic [19:0] Y,
  output logic        YVALID
);

  legato_ctrl u_ctrl (
    .PH1     (PH1),
    .PH2     (PH2),
    .RST_N   (RST_N),
    .Q       (Q),
    .rst_p2  (rst_p2),
    .atrk_p2 (atrk_p2),
    .atop_p2 (atop_p2),
    .asmp_p2 (asmp_p2),
    .afb_p2  (afb_p2),
    .asum_p2 (asum_p2),
    .aref_p2 (aref_p2),
    .bsmp_p2 (bsmp_p2),
    .bfb_p2  (bfb_p2),
    .bsum_p2 (bsum_p2),
    .bref_p2 (bref_p2),
    .rst_p1  (rst_p1),
    .atrk_p1 (atrk_p1),
    .atop_p1 (atop_p1),
    .asmp_p1 (asmp_p1),
    .afb_p1  (afb_p1),
    .asum_p1 (asum_p1),
    .aref_p1 (aref_p1),
    .bfb_p1  (bfb_p1),
    .bsum_p1 (bsum_p1),
    .bref_p1 (bref_p1),
    .alat_p1 (alat_p1),
    .blat_p1 (blat_p1),
    .D       (D),
    .DVALID  (DVALID)
  );

  legato_sum u_sum (
    .PH1    (PH1),
    .PH2    (PH2),
    .RST_N  (RST_N),
    .Q      (Q),
    .rst_p1 (rst_p1),
    .W_ADDR (W_ADDR),
    .W_DATA (W_DATA),
    .W_WE   (W_WE),
    .Y      (Y),
    .YVALID (YVALID)
  );

endmodule
