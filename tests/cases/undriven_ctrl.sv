`timescale 1ns/1ps
// Stand-in for rumelo_ctrl with lol left undriven, for the reset test

module rumelo_ctrl (
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       ready,
    input  logic       vt_hi,
    input  logic       vt_lo,
    input  logic       sel,
    input  logic       write,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    output logic       ctrl_clk,
    output logic [3:0] band,
    output logic       en,
    output logic       preset,
    output logic       ref_lost,
    output logic       locked,
    output wire        lol,
    output logic       cal_fail,
    output logic [7:0] rdata
);

    assign ctrl_clk = 1'b0;
    assign band = 4'd8;
    assign en = 1'b0;
    assign preset = 1'b1;
    assign ref_lost = 1'b0;
    assign locked = 1'b0;
    assign cal_fail = 1'b0;
    assign rdata = 8'd0;

endmodule
