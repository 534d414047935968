// Conversion clocks of the benches: clk5 and clk20 with rising edges aligned every fourth clk20 cycle.

`timescale 1ns / 1ps

module clocks #(
    parameter real CLK20_PERIOD = 50.0,
    parameter real START = 10.0
) (
    output logic clk5,
    output logic clk20
);

  initial begin
    clk5 = 1'b0;
    clk20 = 1'b0;
    #(START);
    forever begin
      clk5 = ~clk5;
      repeat (2) begin
        clk20 = 1'b1;
        #(CLK20_PERIOD / 2) clk20 = 1'b0;
        #(CLK20_PERIOD / 2);
      end
    end
  end

endmodule
