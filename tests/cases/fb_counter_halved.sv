`timescale 1ns/1ps
// Feedback edge counter that loses every other edge, for the register checks

module rumelo_fb_counter (
    input  logic       fb_clk,
    input  logic       fb_rst_n,
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] edges
);

    logic [3:0] count;
    logic [3:0] gray;
    logic [3:0] gray_sync;
    logic [3:0] binary;
    logic [3:0] last;

    // feedback domain
    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            count <= 4'd0;
            gray <= 4'd0;
        end else begin
            count <= count + 4'd1;
            gray <= (count + 4'd1) ^ ((count + 4'd1) >> 1);
        end

    // ctrl_clk domain
    rumelo_sync #(.WIDTH(4)) gray_sampler (
        .clk(clk), .rst_n(rst_n), .d(gray), .q(gray_sync)
    );

    assign binary = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2) ^ (gray_sync >> 3);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last <= 4'd0;
            edges <= 4'd0;
        end else begin
            last <= binary;
            edges <= (binary - last) >> 1;
        end

endmodule
