`timescale 1ns/1ps
// Stand-in for rumelo_ctrl that does not compile

module rumelo_ctrl (
    input  logic rst_n,
    output logic ctrl_clk
);
    assign ctrl_clk = rst_n
endmodule
