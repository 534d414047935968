// Conversion sequencer of the column channel.
// It runs the stage-one cycles of the plan on clk20 and drives every switch line of the integrator and the
// comparator strobe itself, in 25 ns slots of the clk5 cycle: p1 switches close on the rising edge at 0 ns and
// open on the falling edge at 75 ns, p2 switches close at 100 ns and open at 175 ns, so every close follows every
// open by 25 ns. The decision is registered on the rising edge 50 ns into the cycle (the tick), where D is
// counted; in stage two F counts the ramp levels below the residue, and the code is 128 D + F, saturated.
// clk5 is sampled on clk20's falling edge only to find the tick.

`timescale 1ns / 1ps

module sequencer (
    input  logic        clk20,
    input  logic        rst_n,
    input  logic        clk5,
    input  logic        start,
    input  logic        decision,
    output logic        ir,
    output logic        stcm,
    output logic        stsum,
    output logic        scol,
    output logic        sref,
    output logic        rtcm,
    output logic        rtsum,
    output logic        rrefp,
    output logic        rrefn,
    output logic        strobe,
    output logic        busy,
    output logic        done,
    output logic [11:0] code,
    output logic [5:0]  coarse,
    output logic [7:0]  fine
);

  // cycle plan, in clk5 cycles from the accepted start
  localparam int unsigned PEDESTAL     = 1;
  localparam int unsigned RESET_FIRST  = 2;
  localparam int unsigned GAP_FIRST    = 34;
  localparam int unsigned SIGNAL_FIRST = 38;
  localparam int unsigned FINAL_FIRST  = 70;
  localparam int unsigned RAMP_FIRST   = 73;
  localparam int unsigned LAST         = 107;

  // stage two, in clk20 edges from the tick of RAMP_FIRST
  // Ramp level i steps in half a period before edge i + 1, is strobed there and registered on edge i + 2.
  localparam int unsigned COUNT_FIRST = 2;
  localparam int unsigned COUNT_LAST  = 129;
  localparam int unsigned SUM_EDGE    = 130;
  localparam int unsigned STAGE2_END  = 131;

  // rising edges of a clk5 cycle: 0 ns, the tick at 50 ns, 100 ns, 150 ns
  // edge_index names the rising edge that comes next, so on a rising edge it names that edge.
  localparam logic [1:0] AT_0 = 2'd0, AT_TICK = 2'd1, AT_100 = 2'd2, AT_150 = 2'd3;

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

  // plan of a cycle
  function automatic logic cs_active(input logic [6:0] cycle);
    return (cycle >= RESET_FIRST && cycle < GAP_FIRST) || (cycle >= SIGNAL_FIRST && cycle < FINAL_FIRST);
  endfunction

  function automatic logic swapped(input logic [6:0] cycle);
    return cycle >= SIGNAL_FIRST && cycle < FINAL_FIRST;
  endfunction

  function automatic logic cr_active(input logic [6:0] cycle);
    return (cycle >= PEDESTAL && cycle < GAP_FIRST) || (cycle >= SIGNAL_FIRST && cycle < RAMP_FIRST);
  endfunction

  function automatic logic decides(input logic [6:0] cycle);
    return (cycle >= RESET_FIRST && cycle < GAP_FIRST) || (cycle >= SIGNAL_FIRST && cycle < RAMP_FIRST);
  endfunction

  function automatic logic [11:0] saturate(input logic [5:0] d, input logic [7:0] f);
    logic [13:0] sum;
    sum = {1'b0, d, 7'b0} + {6'b0, f};
    return (sum > 14'd4095) ? 12'd4095 : sum[11:0];
  endfunction

  // conversion state, on rising edges
  logic [1:0] edge_index;
  logic [6:0] cycle;
  logic [7:0] edge_count;
  logic       stage2, subtract, ready;
  logic [6:0] next_cycle;

  assign next_cycle = cycle + 7'd1;

  // Each switch line is a rising-edge term ANDed with a falling-edge window, and only one of the two changes on
  // any edge, so the lines are free of runts.
  logic stcm_plan, stsum_plan, col_p1, col_p2, ref_p1, ref_p2, rtcm_plan, rtsum_plan, refp_p1, refp_p2;
  logic reset_rising, pedestal_hold, subtract_hold, stage1_strobe;

  always_ff @(posedge clk20 or negedge rst_n) begin
    if (!rst_n) begin
      edge_index    <= AT_0;
      busy          <= 1'b0;
      done          <= 1'b0;
      cycle         <= '0;
      edge_count    <= '0;
      coarse        <= '0;
      fine          <= '0;
      code          <= '0;
      stage2        <= 1'b0;
      subtract      <= 1'b0;
      ready         <= 1'b0;
      reset_rising  <= 1'b0;
      pedestal_hold <= 1'b0;
      subtract_hold <= 1'b0;
      stage1_strobe <= 1'b0;
      {stcm_plan, stsum_plan, col_p1, col_p2, ref_p1, ref_p2} <= '0;
      {rtcm_plan, rtsum_plan, refp_p1, refp_p2} <= '0;
    end else begin
      ready <= 1'b1;
      edge_index <= tick ? AT_100 : edge_index + 2'd1;

      // integrator reset, closed while idle and through the pedestal's p1
      reset_rising <= !busy || cycle == '0;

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

      case (edge_index)
        // p1 of the cycle that the next tick starts
        AT_0: begin
          stcm_plan     <= busy && cs_active(next_cycle);
          col_p1        <= busy && cs_active(next_cycle) && !swapped(next_cycle);
          ref_p1        <= busy && cs_active(next_cycle) && swapped(next_cycle);
          rtcm_plan     <= busy && cr_active(next_cycle);
          refp_p1       <= busy && next_cycle == PEDESTAL;
          stage1_strobe <= busy && decides(next_cycle);
          {stsum_plan, col_p2, ref_p2, rtsum_plan, refp_p2} <= '0;
          subtract      <= 1'b0;
          subtract_hold <= 1'b0;
        end
        AT_TICK: begin
          stage1_strobe <= 1'b0;
        end
        // p2 of this cycle
        AT_100: begin
          stsum_plan    <= busy && cs_active(cycle);
          col_p2        <= busy && cs_active(cycle) && swapped(cycle);
          ref_p2        <= busy && cs_active(cycle) && !swapped(cycle);
          rtsum_plan    <= busy && cr_active(cycle);
          refp_p2       <= subtract;
          {stcm_plan, col_p1, ref_p1, rtcm_plan, refp_p1} <= '0;
          pedestal_hold <= 1'b0;
        end
        AT_150: begin
          pedestal_hold <= busy && next_cycle == PEDESTAL;
        end
      endcase

      if (tick) begin
        if (!busy) begin
          if (start) begin
            busy   <= 1'b1;
            done   <= 1'b0;
            cycle  <= '0;
            coarse <= '0;
            fine   <= '0;
          end
        end else if (cycle == LAST) begin
          busy <= 1'b0;
        end else begin
          cycle <= next_cycle;

          // A decision counts only in a cycle of the plan that takes one, and only there can it subtract.
          if (decides(next_cycle)) begin
            subtract      <= decision;
            subtract_hold <= decision;
            coarse        <= coarse + {5'b0, decision};
          end
          if (next_cycle == RAMP_FIRST) begin
            // The stage-two block first runs on the next edge, which is edge 1.
            stage2     <= 1'b1;
            edge_count <= 8'd1;
          end
        end
      end
    end
  end

  // falling-edge windows
  // p1 lines can be closed in [175 ns, 75 ns) and p2 lines in [75 ns, 175 ns). vrefn opens for a subtraction from
  // 75 ns to 0 ns of the next cycle, and for the pedestal from 175 ns of cycle 0 to 100 ns of cycle 1.
  logic reset_falling, p1_window, p2_window, subtract_window, pedestal_window, stage2_strobe;

  always_ff @(negedge clk20 or negedge rst_n) begin
    if (!rst_n) begin
      reset_falling   <= 1'b0;
      p1_window       <= 1'b0;
      p2_window       <= 1'b0;
      subtract_window <= 1'b0;
      pedestal_window <= 1'b0;
      stage2_strobe   <= 1'b0;
    end else begin
      // The reset opens at 75 ns of the pedestal cycle, 25 ns before its p2.
      reset_falling <= !busy || cycle == '0;

      // edge_index names the next rising edge, so it gives 25, 75, 125 and 175 ns in turn
      case (edge_index)
        AT_TICK: begin
          subtract_window <= 1'b0;
        end
        AT_100: begin
          p1_window       <= 1'b0;
          p2_window       <= 1'b1;
          subtract_window <= 1'b1;
        end
        AT_150: begin
          pedestal_window <= 1'b0;
        end
        AT_0: begin
          p1_window       <= 1'b1;
          p2_window       <= 1'b0;
          pedestal_window <= 1'b1;
        end
      endcase

      stage2_strobe <= stage2 && edge_count < COUNT_LAST;
    end
  end

  // switch lines
  assign ir    = reset_rising & reset_falling;
  assign stcm  = stcm_plan & p1_window;
  assign stsum = stsum_plan & p2_window;
  assign scol  = (col_p1 & p1_window) | (col_p2 & p2_window);
  assign sref  = (ref_p1 & p1_window) | (ref_p2 & p2_window);
  assign rtcm  = rtcm_plan & p1_window;
  assign rtsum = rtsum_plan & p2_window;
  assign rrefp = (refp_p1 & p1_window) | (refp_p2 & p2_window);
  assign rrefn = ready & ~(subtract_hold & subtract_window) & ~(pedestal_hold & pedestal_window);

  // Both strobes gate clk20 itself: stage one in its low half from 25 ns to the tick, stage two in its high half,
  // each enable set on the opposite edge, so the strobe is a clean clock pulse.
  assign strobe = (stage1_strobe & ~clk20) | (stage2_strobe & clk20);

endmodule
