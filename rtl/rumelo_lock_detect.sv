`timescale 1ns/1ps
// Lock detector. While the loop is closed, lock is declared after LOCK_WINDOWS windows in a row
// whose error is within LOCK_TOLERANCE edges. Once locked, the error is carried from window to
// window and never cleared, so a loop that slips one edge every window is caught too. A carried
// error of LOL_CARRY edges, or a lost reference, drops locked and pulses lol_set.

module rumelo_lock_detect #(
    parameter int LOCK_WINDOWS = 4,
    parameter int LOCK_TOLERANCE = 1,
    parameter int LOL_CARRY = 2
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               closed,
    input  logic               done,
    input  logic signed [15:0] error,
    input  logic               lost,
    output logic               locked,
    output logic               lol_set
);

    localparam int GOOD_BITS = $clog2(LOCK_WINDOWS + 1);

    logic [GOOD_BITS-1:0] good;
    logic signed [16:0]   carry;
    logic signed [16:0]   next_carry;
    logic [15:0]          error_size;
    logic [16:0]          carry_size;

    assign error_size = error < 0 ? 16'(-error) : 16'(error);
    assign next_carry = carry + 17'(error);
    assign carry_size = next_carry < 0 ? 17'(-next_carry) : 17'(next_carry);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            good <= '0;
            carry <= '0;
            locked <= 1'b0;
            lol_set <= 1'b0;
        end else begin
            lol_set <= 1'b0;
            if (lost || !closed) begin
                lol_set <= lost && locked;
                good <= '0;
                carry <= '0;
                locked <= 1'b0;
            end else if (done && !locked) begin
                if (error_size > 16'(LOCK_TOLERANCE))
                    good <= '0;
                else if (good == GOOD_BITS'(LOCK_WINDOWS - 1)) begin
                    good <= '0;
                    carry <= '0;
                    locked <= 1'b1;
                end else
                    good <= good + 1'b1;
            end else if (done) begin
                if (carry_size >= 17'(LOL_CARRY)) begin
                    carry <= '0;
                    locked <= 1'b0;
                    lol_set <= 1'b1;
                end else
                    carry <= next_carry;
            end
        end

endmodule
