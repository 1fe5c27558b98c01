`timescale 1ns/1ps
// Reference watchdog in the feedback domain. ctrl_clk toggles ref_tick every cycle, and the
// watchdog counts feedback cycles since the synchronized tick last changed. After TIMEOUT of
// them (150, about 1 us in lock) it raises ref_lost, which stays set until a restart, signalled
// by a toggle from the ctrl_clk domain. ref_lost is a flop output because it gates en and preset
// asynchronously.

module rumelo_watchdog #(
    parameter int TIMEOUT = 150
) (
    input  logic fb_clk,
    input  logic fb_rst_n,
    input  logic ref_tick,
    input  logic restart_toggle,
    output logic ref_lost
);

    localparam int QUIET_BITS = $clog2(TIMEOUT + 1);

    logic                  tick_sync;
    logic                  tick_last;
    logic                  restart_sync;
    logic                  restart_last;
    logic [QUIET_BITS-1:0] quiet;

    rumelo_sync tick_sampler (
        .clk(fb_clk), .rst_n(fb_rst_n), .d(ref_tick), .q(tick_sync)
    );

    rumelo_sync restart_sampler (
        .clk(fb_clk), .rst_n(fb_rst_n), .d(restart_toggle), .q(restart_sync)
    );

    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            tick_last <= 1'b0;
            restart_last <= 1'b0;
            quiet <= '0;
            ref_lost <= 1'b0;
        end else begin
            tick_last <= tick_sync;
            restart_last <= restart_sync;
            if (restart_sync != restart_last) begin
                quiet <= '0;
                ref_lost <= 1'b0;
            end else if (tick_sync != tick_last) begin
                quiet <= '0;
            end else if (quiet == QUIET_BITS'(TIMEOUT - 1)) begin
                ref_lost <= 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end

endmodule
