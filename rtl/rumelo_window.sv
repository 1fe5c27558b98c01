`timescale 1ns/1ps
// Count window: while run is high, windows of SEARCH_CYCLES or LOCK_CYCLES ctrl_clk cycles follow
// each other, and each sums the feedback edges less two a cycle, the reference's share. At the
// end of a window done pulses for one cycle with the window's error, which holds until the next.

module rumelo_window #(
    parameter int SEARCH_CYCLES = 512,
    parameter int LOCK_CYCLES = 1024
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               lock_window,
    input  logic [3:0]         edges,
    output logic               done,
    output logic signed [15:0] error
);

    localparam int CYCLE_BITS = $clog2(LOCK_CYCLES + 1);

    logic [CYCLE_BITS-1:0] cycle;
    logic signed [15:0]    sum;
    logic signed [15:0]    next_sum;
    logic                  last;

    assign next_sum = sum + $signed({12'd0, edges}) - 16'sd2;
    assign last = cycle == (lock_window ? CYCLE_BITS'(LOCK_CYCLES - 1) : CYCLE_BITS'(SEARCH_CYCLES - 1));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycle <= '0;
            sum <= '0;
            done <= 1'b0;
            error <= '0;
        end else if (!run) begin
            cycle <= '0;
            sum <= '0;
            done <= 1'b0;
        end else begin
            done <= last;
            if (last) begin
                cycle <= '0;
                sum <= '0;
                error <= next_sum;
            end else begin
                cycle <= cycle + 1'b1;
                sum <= next_sum;
            end
        end

endmodule
