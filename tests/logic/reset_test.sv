// Reset test of the sequencer, counting unknown output bits at every clk20 edge

`timescale 1ns / 1ps

module reset_test;

  localparam real CLK20_PERIOD = 50.0;
  localparam int  EDGES = 2400;

  logic clk5, clk20;
  logic rst_n = 1'b0, start = 1'b1, decision = 1'b1;
  logic        ir, stcm, stsum, scol, sref, rtcm, rtsum, rrefp, rrefn, strobe, busy, done;
  logic [11:0] code;
  logic [5:0]  coarse;
  logic [7:0]  fine;

  sequencer core (.*);

  clocks #(.CLK20_PERIOD(CLK20_PERIOD)) clock_source (.clk5(clk5), .clk20(clk20));

  // decisions from a fixed-seed LFSR, start held high so that conversions follow one another
  logic [15:0] lfsr = 16'hace1;
  always @(negedge clk20) begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    decision = lfsr[0];
  end

  // reset from time 0, released off the clock edges, then again in the middle of a conversion
  initial begin
    #1013.7 rst_n = 1'b1;
    #30021.3 rst_n = 1'b0;
    #377.1 rst_n = 1'b1;
  end

  // unknown bits just after every clk20 edge
  int unknown_bits = 0;
  int edges = 0;
  int first_unknown_edge = -1;
  logic [37:0] outputs;

  initial begin
    @(clk20);
    repeat (EDGES) begin
      #1;
      outputs = {code, coarse, fine, done, busy, ir, stcm, stsum, scol, sref, rtcm, rtsum, rrefp, rrefn, strobe};
      for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
          unknown_bits++;
          if (first_unknown_edge < 0) first_unknown_edge = edges;
        end
      edges++;
      @(clk20);
    end
    $display("RESULT unknown_bits=%0d edges=%0d first_unknown_edge=%0d", unknown_bits, edges, first_unknown_edge);
    $finish(0);
  end

endmodule
