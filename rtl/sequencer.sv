// Conversion sequencer of the column channel.
// It runs the stage-one cycles on clk20, one control word a clk5 cycle, set on the clk20 rising edge 50 ns
// into that cycle, where it also registers the comparator's decision and counts the subtractions (D). In stage
// two it counts the ramp levels that lie below the residue (F) and forms the code as 128 D + F, saturated.
// clk5 is sampled on clk20's falling edge only to find that edge.

`timescale 1ns / 1ps

module sequencer (
    input  logic        clk20,
    input  logic        rst_n,
    input  logic        clk5,
    input  logic        start,
    input  logic        decision,
    output logic        intreset,
    output logic        csen,
    output logic        swap,
    output logic        cren,
    output logic        pedestal,
    output logic        subtract,
    output logic        stage2,
    output logic        busy,
    output logic        done,
    output logic [11:0] code,
    output logic [5:0]  coarse,
    output logic [7:0]  fine
);

  // cycle plan, in clk5 cycles from the accepted start
  localparam int unsigned PEDESTAL    = 1;
  localparam int unsigned RESET_FIRST = 2;
  localparam int unsigned GAP_FIRST   = 34;
  localparam int unsigned SIGNAL_FIRST = 38;
  localparam int unsigned FINAL_FIRST = 70;
  localparam int unsigned RAMP_FIRST  = 73;
  localparam int unsigned LAST        = 107;

  // stage two, in clk20 edges from the tick of RAMP_FIRST
  // Ramp level i steps in half a period before edge i + 1, is strobed there and registered on edge i + 2.
  localparam int unsigned COUNT_FIRST = 2;
  localparam int unsigned COUNT_LAST  = 129;
  localparam int unsigned SUM_EDGE    = 130;
  localparam int unsigned STAGE2_END  = 131;

  // clk5 phase
  logic sample_now, sample_before, tick;

  always_ff @(negedge clk20 or negedge rst_n) begin
    if (!rst_n) begin
      sample_now    <= 1'b0;
      sample_before <= 1'b0;
    end else begin
      sample_now    <= clk5;
      sample_before <= sample_now;
    end
  end

  assign tick = sample_now & ~sample_before;

  // conversion state
  logic [6:0] cycle;
  logic [7:0] edge_count;

  function automatic logic [11:0] saturate(input logic [5:0] d, input logic [7:0] f);
    logic [13:0] sum;
    sum = {1'b0, d, 7'b0} + {6'b0, f};
    return (sum > 14'd4095) ? 12'd4095 : sum[11:0];
  endfunction

  always_ff @(posedge clk20 or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      done       <= 1'b0;
      cycle      <= '0;
      edge_count <= '0;
      coarse     <= '0;
      fine       <= '0;
      code       <= '0;
      intreset   <= 1'b1;
      csen       <= 1'b0;
      swap       <= 1'b0;
      cren       <= 1'b0;
      pedestal   <= 1'b0;
      subtract   <= 1'b0;
      stage2     <= 1'b0;
    end else begin

      // stage two runs on every edge
      if (stage2) begin
        if (edge_count >= COUNT_FIRST && edge_count <= COUNT_LAST && decision)
          fine <= fine + 8'd1;
        if (edge_count == SUM_EDGE) begin
          code <= saturate(coarse, fine);
          done <= 1'b1;
        end
        if (edge_count == STAGE2_END)
          stage2 <= 1'b0;
        edge_count <= edge_count + 8'd1;
      end

      if (tick) begin
        if (!busy) begin
          if (start) begin
            busy     <= 1'b1;
            done     <= 1'b0;
            cycle    <= '0;
            coarse   <= '0;
            fine     <= '0;
            intreset <= 1'b1;
          end
        end else if (cycle == LAST) begin
          busy     <= 1'b0;
          intreset <= 1'b1;
        end else begin
          cycle <= cycle + 7'd1;
          intreset <= 1'b0;
          csen     <= 1'b0;
          cren     <= 1'b0;
          pedestal <= 1'b0;
          subtract <= 1'b0;

          // control word of the next cycle
          if (cycle + 1 == PEDESTAL) begin
            cren     <= 1'b1;
            pedestal <= 1'b1;
          end else if (cycle + 1 >= RESET_FIRST && cycle + 1 < GAP_FIRST) begin
            csen     <= 1'b1;
            swap     <= 1'b0;
            cren     <= 1'b1;
            subtract <= decision;
            coarse   <= coarse + {5'b0, decision};
          end else if (cycle + 1 >= SIGNAL_FIRST && cycle + 1 < FINAL_FIRST) begin
            csen     <= 1'b1;
            swap     <= 1'b1;
            cren     <= 1'b1;
            subtract <= decision;
            coarse   <= coarse + {5'b0, decision};
          end else if (cycle + 1 >= FINAL_FIRST && cycle + 1 < RAMP_FIRST) begin
            cren     <= 1'b1;
            subtract <= decision;
            coarse   <= coarse + {5'b0, decision};
          end else if (cycle + 1 == RAMP_FIRST) begin
            // The stage-two block first runs on the next edge, which is edge 1.
            stage2     <= 1'b1;
            edge_count <= 8'd1;
          end
        end
      end
    end
  end

endmodule
