`timescale 1ns / 1ps

module logic_forever;

    logic clk = 1'b0;

    initial
        forever #5 clk = !clk;

endmodule
