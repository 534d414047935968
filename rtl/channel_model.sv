// Behavioural model of the channel's analog part: column, integrator with Cs, Cr and Ci, comparator and interface.
// It has the ports of the channel subcircuit in the same order, with analog pins as reals, and moves the charge of
// every enabled capacitor at the start of p2 (clk5 falling), so vint steps once a cycle. The comparator is strobed
// by p1 in stage one and by clk20 in stage two and holds each decision until the next one resolves. The decision is
// x while a supply is out of range or vint is unknown.

`timescale 1ns / 1ps

module channel_model #(
    parameter real FOLLOWER_GAIN     = 0.86,
    parameter real FOLLOWER_DROP     = 0.99,   // V, puts the column at 1.6 V for fd = 2.85 V
    parameter real OTA_OFFSET        = 0.0,    // V, summing node less vcm in p2
    parameter real COMPARATOR_OFFSET = 0.0,    // V, decision = vint > ramp + offset
    parameter real STAGE1_DELAY      = 10.0,   // ns from the p1 strobe
    parameter real STAGE2_DELAY      = 10.0    // ns from the clk20 strobe
) (
    input  real  vdda,
    input  real  vddd,
    input  real  vss,
    input  real  fd,
    input  logic rsb,
    output real  col,
    input  real  vrefp,
    input  real  vrefn,
    input  real  ramp,
    input  logic clk5,
    input  logic clk20,
    input  logic intreset,
    input  logic csen,
    input  logic swap,
    input  logic cren,
    input  logic pedestal,
    input  logic subtract,
    input  logic stage2,
    output logic decision
);

  localparam real K = 1.0 / 8.0;

  // supply ranges
  logic supplies_good;
  assign supplies_good = vdda >= 3.0 && vdda <= 3.6 && vddd >= 1.08 && vddd <= 1.32 && vss >= -0.05 && vss <= 0.05;

  // column
  real follower;
  always @* begin
    follower = FOLLOWER_GAIN * (fd - FOLLOWER_DROP);
    if (rsb !== 1'b0 || follower < 0.0) follower = 0.0;
  end
  assign col = follower;

  // integrator
  // The integrator starts unknown and becomes known at the first intreset, because an idle channel is held in reset.
  real  vint = 0.0;
  logic vint_known = 1'b0;

  always @(intreset or vrefp)
    if (intreset === 1'b1) begin
      vint = vrefp;
      vint_known = 1'b1;
    end

  always @(negedge clk5) begin
    real sample_bottom, sum_bottom;

    // Unknowns are found by reduction because $isunknown of a concatenation misread known bits in Icarus 13.
    if (intreset !== 1'b1) begin
      if ((^{intreset, csen, cren}) === 1'bx)
        vint_known = 1'b0;

      // sampling capacitor: column in p1 without swap, in p2 with it
      if (csen === 1'b1) begin
        if ((^swap) === 1'bx) vint_known = 1'b0;
        sample_bottom = swap ? vrefp : col;
        sum_bottom    = swap ? col : vrefp;
        vint = vint + K * (sample_bottom - sum_bottom) + K * OTA_OFFSET;
      end

      // reference capacitor: the pedestal adds one reference charge, subtract takes one away
      if (cren === 1'b1) begin
        if ((^{pedestal, subtract}) === 1'bx) vint_known = 1'b0;
        sample_bottom = pedestal ? vrefp : vrefn;
        sum_bottom    = subtract ? vrefp : vrefn;
        vint = vint + K * (sample_bottom - sum_bottom) + K * OTA_OFFSET;
      end
    end
  end

  // comparator strobes
  // clk20 reaches the strobe only through the gate on stage2, so a strobe also comes when stage2 rises while
  // clk20 is high, as it does on the edge that enters stage two.
  logic held = 1'bx;
  logic clk20_gated;
  assign clk20_gated = clk20 & stage2;

  always @(posedge clk5)
    if (stage2 === 1'b0)
      held <= #(STAGE1_DELAY) vint_known ? (vint > ramp + COMPARATOR_OFFSET) : 1'bx;
    else if (stage2 !== 1'b1)
      held <= 1'bx;

  always @(posedge clk20_gated)
    if (stage2 === 1'b1)
      held <= #(STAGE2_DELAY) vint_known ? (vint > ramp + COMPARATOR_OFFSET) : 1'bx;

  assign decision = supplies_good ? held : 1'bx;

  initial
    if (STAGE1_DELAY <= 0.0 || STAGE2_DELAY <= 0.0)
      $error("channel_model: decision delays must be positive, or the sequencer registers a racing decision");

endmodule
