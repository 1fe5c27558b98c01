`timescale 1ns/1ps
// Band tracker. vt_hi and vt_lo count once each has been held for DEBOUNCE cycles, and a held
// vt_hi asks for band + 1, a held vt_lo for band - 1. Each step is followed by a wait of WAIT
// cycles, but the first decision after the loop closes comes at once, so that a band picked one
// step off is corrected during acquisition. At code 15 (up) or 0 (down) it raises limit instead,
// once WAIT cycles have passed since the last step or the closing of the loop.

module rumelo_tracker #(
    parameter int DEBOUNCE = 150,
    parameter int WAIT = 4500
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       track_en,
    input  logic       vt_hi,
    input  logic       vt_lo,
    input  logic [3:0] band,
    output logic       step_up,
    output logic       step_down,
    output logic       limit
);

    localparam int DEBOUNCE_BITS = $clog2(DEBOUNCE + 1);
    localparam int WAIT_BITS = $clog2(WAIT + 1);

    logic [DEBOUNCE_BITS-1:0] high_count;
    logic [DEBOUNCE_BITS-1:0] low_count;
    logic [WAIT_BITS-1:0]     since_step;
    logic                     stepped;
    logic                     high_held;
    logic                     low_held;
    logic                     waited;
    logic                     may_step;

    assign high_held = high_count == DEBOUNCE_BITS'(DEBOUNCE);
    assign low_held = low_count == DEBOUNCE_BITS'(DEBOUNCE);
    assign waited = since_step == WAIT_BITS'(WAIT);
    assign may_step = active && track_en && (waited || !stepped);

    // debounce
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            high_count <= '0;
            low_count <= '0;
        end else begin
            if (!vt_hi)
                high_count <= '0;
            else if (!high_held)
                high_count <= high_count + 1'b1;
            if (!vt_lo)
                low_count <= '0;
            else if (!low_held)
                low_count <= low_count + 1'b1;
        end

    // steps and wait
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            since_step <= '0;
            stepped <= 1'b0;
            step_up <= 1'b0;
            step_down <= 1'b0;
            limit <= 1'b0;
        end else if (!active) begin
            since_step <= '0;
            stepped <= 1'b0;
            step_up <= 1'b0;
            step_down <= 1'b0;
            limit <= 1'b0;
        end else begin
            step_up <= may_step && high_held && band != 4'd15;
            step_down <= may_step && low_held && !high_held && band != 4'd0;
            limit <= waited && ((high_held && band == 4'd15) || (low_held && band == 4'd0));
            if (may_step && ((high_held && band != 4'd15) || (low_held && !high_held && band != 4'd0))) begin
                since_step <= '0;
                stepped <= 1'b1;
            end else if (!waited)
                since_step <= since_step + 1'b1;
        end

endmodule
