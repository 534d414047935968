// Wrapper for ngspice's d_cosim: one input vector and one output vector, because Verilator reorders ports.
// Ascending ranges make node i of the d_cosim instance bit i of the vector; buses go least significant first.
// The Icarus shim hangs with more than 32 outputs, so the fine count stays inside (F is the code less 128 D).

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [0:4]  inputs,
    output logic [0:29] outputs
);

  logic ir, stcm, stsum, scol, sref, rtcm, rtsum, rrefp, rrefn, strobe, busy, done;
  logic [11:0] code;
  logic [5:0]  coarse;

  sequencer core (
      .clk20   (inputs[0]),
      .rst_n   (inputs[1]),
      .clk5    (inputs[2]),
      .start   (inputs[3]),
      .decision(inputs[4]),
      .ir      (ir),
      .stcm    (stcm),
      .stsum   (stsum),
      .scol    (scol),
      .sref    (sref),
      .rtcm    (rtcm),
      .rtsum   (rtsum),
      .rrefp   (rrefp),
      .rrefn   (rrefn),
      .strobe  (strobe),
      .busy    (busy),
      .done    (done),
      .code    (code),
      .coarse  (coarse),
      .fine    ()
  );

  assign outputs[0:11] = {ir, stcm, stsum, scol, sref, rtcm, rtsum, rrefp, rrefn, strobe, busy, done};

  for (genvar index = 0; index < 12; index++) begin : code_bits
    assign outputs[12 + index] = code[index];
  end
  for (genvar index = 0; index < 6; index++) begin : coarse_bits
    assign outputs[24 + index] = coarse[index];
  end

  // progress for the bench's log; Icarus buffers its output, so each line is flushed
  always @(posedge inputs[0])
    if (core.tick && core.busy && core.cycle % 8 == 0) begin
      $display("sequencer cycle %0d at %0t", core.cycle, $time);
      $fflush;
    end

endmodule
