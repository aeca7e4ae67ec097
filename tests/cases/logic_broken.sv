`timescale 1ns / 1ps

module logic_broken;

    logic clk = 1'b0

endmodule
