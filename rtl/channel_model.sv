// Behavioural model of the channel's analog part: column, integrator with Cs, Cr and Ci, comparator and interface.
// It has the ports of the channel subcircuit in the same order, with analog pins as reals, and follows the
// sequencer's switch lines as charge: a capacitor samples when its top plate leaves vcm and hands its charge to Ci
// when its top plate leaves the summing node. The comparator decides a delay after each strobe rising edge and
// holds. The decision is x while a supply is out of range or vint is unknown.

`timescale 1ns / 1ps

module channel_model #(
    parameter real FOLLOWER_GAIN     = 0.86,
    parameter real FOLLOWER_DROP     = 0.99,   // V, puts the column at 1.6 V for fd = 2.85 V
    parameter real OTA_OFFSET        = 0.0,    // V, summing node less vcm in p2
    parameter real COMPARATOR_OFFSET = 0.0,    // V, decision = vint > ramp + offset
    parameter real STAGE1_DELAY      = 10.0,   // ns from a strobe while rtcm is closed
    parameter real STAGE2_DELAY      = 10.0    // ns from a strobe while rtcm is open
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
    input  logic ir,
    input  logic stcm,
    input  logic stsum,
    input  logic scol,
    input  logic sref,
    input  logic rtcm,
    input  logic rtsum,
    input  logic rrefp,
    input  logic rrefn,
    input  logic strobe,
    output logic decision
);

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

  // sampling and reference capacitors
  // vcm is tied to vrefp in the channel.
  real  cs_moved, cr_moved;
  logic cs_known, cr_known;

  channel_model_capacitor #(.OTA_OFFSET(OTA_OFFSET)) sampling (
      .reset(ir), .top_common(stcm), .top_sum(stsum),
      .bottom_first(scol), .bottom_second(sref), .first_level(col), .second_level(vrefp),
      .vcm(vrefp), .moved(cs_moved), .known(cs_known)
  );

  channel_model_capacitor #(.OTA_OFFSET(OTA_OFFSET)) reference (
      .reset(ir), .top_common(rtcm), .top_sum(rtsum),
      .bottom_first(rrefp), .bottom_second(rrefn), .first_level(vrefp), .second_level(vrefn),
      .vcm(vrefp), .moved(cr_moved), .known(cr_known)
  );

  // integrator
  // The integrator starts unknown and becomes known at the first ir, because an idle channel is held in reset.
  real  reset_level = 0.0;
  logic reset_known = 1'b0;

  always @(ir or vrefp)
    if (ir === 1'b1) begin
      reset_level = vrefp;
      reset_known = 1'b1;
    end else if (ir !== 1'b0) begin
      reset_known = 1'b0;
    end

  real  vint;
  logic vint_known;
  always @* begin
    vint = reset_level + cs_moved + cr_moved;
    vint_known = reset_known & cs_known & cr_known;
  end

  // comparator
  // The model sees no clock, so it takes a strobe while rtcm is closed for stage one. That holds for every
  // stage-one strobe, which comes in the p1 of a cycle with Cr active, and for no strobe of the ramp.
  logic held = 1'bx;

  always @(strobe) begin
    logic result;
    result = vint_known ? (vint > ramp + COMPARATOR_OFFSET) : 1'bx;
    if (strobe === 1'b1) begin
      if (rtcm === 1'b1)
        held <= #(STAGE1_DELAY) result;
      else if (rtcm === 1'b0)
        held <= #(STAGE2_DELAY) result;
      else
        held <= 1'bx;
    end else if (strobe !== 1'b0) begin
      held <= 1'bx;
    end
  end

  assign decision = supplies_good ? held : 1'bx;

  initial
    if (STAGE1_DELAY <= 0.0 || STAGE2_DELAY <= 0.0)
      $error("channel_model: decision delays must be positive, or the sequencer registers a racing decision");

endmodule


// Cs or Cr (Ci/8 each), as the charge it has moved into Ci since ir last opened
module channel_model_capacitor #(
    parameter real OTA_OFFSET = 0.0
) (
    input  logic reset,
    input  logic top_common,
    input  logic top_sum,
    input  logic bottom_first,
    input  logic bottom_second,
    input  real  first_level,
    input  real  second_level,
    input  real  vcm,
    output real  moved,
    output logic known
);

  localparam real K = 1.0 / 8.0;

  // bottom plate
  // A floating bottom plate keeps the level it was last driven to. The bottom switches open on the same edge as
  // the top plate's, so the sample must not depend on which of them the simulator takes first.
  // Unknowns are found by reduction because $isunknown of a concatenation misread known bits in Icarus 13.
  real  bottom = 0.0;
  logic bottom_known = 1'b0;

  always @(bottom_first or bottom_second or first_level or second_level)
    if ((^{bottom_first, bottom_second}) === 1'bx || (bottom_first && bottom_second)) begin
      bottom_known = 1'b0;
    end else if (bottom_first) begin
      bottom = first_level;
      bottom_known = 1'b1;
    end else if (bottom_second) begin
      bottom = second_level;
      bottom_known = 1'b1;
    end

  // charge on the capacitor, as bottom less top plate when the top plate was last let go
  real  stored = 0.0;
  logic stored_known = 1'b0;
  logic common_before = 1'bx, sum_before = 1'bx;

  initial begin
    moved = 0.0;
    known = 1'b0;
  end

  // A top plate still on the summing node when reset opens has already given its charge to the shorted Ci.
  always @(reset)
    if (reset === 1'b1) begin
      moved = 0.0;
      known = 1'b1;
    end else if (reset === 1'b0 && top_sum === 1'b1) begin
      stored = bottom - (vcm + OTA_OFFSET);
      stored_known = bottom_known;
    end

  // sample on vcm
  always @(top_common) begin
    if ((^{top_common, common_before}) === 1'bx) begin
      stored_known = 1'b0;
    end else if (common_before && !top_common) begin
      stored = bottom - vcm;
      stored_known = bottom_known;
    end
    common_before = top_common;
  end

  // transfer into Ci
  // The summing node sits at vcm + OTA_OFFSET, so the step is K (bottom sampled - bottom now + OTA_OFFSET) after
  // a sample on vcm. Ci is shorted while reset is high, so nothing accumulates then.
  always @(top_sum) begin
    real summing;
    summing = vcm + OTA_OFFSET;
    if ((^{top_sum, sum_before}) === 1'bx) begin
      stored_known = 1'b0;
      if (reset !== 1'b1) known = 1'b0;
    end else if (sum_before && !top_sum) begin
      if (reset !== 1'b1) begin
        moved = moved + K * (stored - (bottom - summing));
        known = known & stored_known & bottom_known;
      end
      stored = bottom - summing;
      stored_known = bottom_known;
    end
    sum_before = top_sum;
  end

  // A top plate on vcm and the summing node at once shorts the OTA's input.
  always @(top_common or top_sum)
    if (top_common === 1'b1 && top_sum === 1'b1 && reset !== 1'b1)
      known = 1'b0;

endmodule
