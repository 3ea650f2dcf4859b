// does not compile: the port list is never closed
module litaf_cal (
    input logic clk
