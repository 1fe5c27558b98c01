`timescale 1ns/1ps
// Control logic of Rumelo: ctrl_clk is the reference divided by two in the first flop, and the
// logic runs from it except for the feedback counter and the reference watchdog, which run from
// fb_clk. ref_lost gates en and preset directly, since a lost reference also stops ctrl_clk.

module rumelo_ctrl #(
    parameter int READY_TIMEOUT = 7500,
    parameter int BANK_WAIT = 2250,
    parameter int TRACK_WAIT = 4500,
    parameter int DEBOUNCE = 150,
    parameter int SEARCH_CYCLES = 512,
    parameter int LOCK_CYCLES = 1024,
    parameter int WATCHDOG = 150,
    parameter int CAL_TOLERANCE = 20,
    parameter int LOCK_WINDOWS = 4,
    parameter int LOCK_TOLERANCE = 1,
    parameter int LOL_CARRY = 2
) (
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
    output logic       lol,
    output logic       cal_fail,
    output logic [7:0] rdata
);

    logic               ctrl_rst_n;
    logic               fb_rst_n;
    logic               ref_tick;
    logic               restart_toggle;
    logic               ref_lost_sync;
    logic               ref_lost_last;
    logic               lost;
    logic               ready_sync;
    logic               vt_hi_sync;
    logic               vt_lo_sync;
    logic [3:0]         edges;
    logic               done;
    logic signed [15:0] error;
    logic               closed;
    logic               counting;
    logic               lol_set;
    logic               ready_fall;
    logic               step_up;
    logic               step_down;
    logic               limit;
    logic               track_limit;
    logic [2:0]         state;
    logic               seq_en;
    logic               seq_preset;
    logic               enable;
    logic               track_en;
    logic               restart;
    logic               force_band;
    logic [3:0]         force_code;

    // clock and resets

    // The ctrl_clk domain is released through flops on ref_clk, which runs during reset while
    // ctrl_clk stands still, and ctrl_clk starts one reference cycle after the release.
    rumelo_sync ctrl_reset (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ctrl_rst_n));
    rumelo_sync fb_reset (.clk(fb_clk), .rst_n(rst_n), .d(1'b1), .q(fb_rst_n));

    always_ff @(posedge ref_clk or negedge ctrl_rst_n)
        if (!ctrl_rst_n)
            ctrl_clk <= 1'b0;
        else
            ctrl_clk <= ~ctrl_clk;

    // inputs from the analog side
    rumelo_sync #(.WIDTH(3)) input_sync (
        .clk(ctrl_clk), .rst_n(ctrl_rst_n),
        .d({ready, vt_hi, vt_lo}), .q({ready_sync, vt_hi_sync, vt_lo_sync})
    );

    // reference watchdog
    always_ff @(posedge ctrl_clk or negedge ctrl_rst_n)
        if (!ctrl_rst_n) begin
            ref_tick <= 1'b0;
            restart_toggle <= 1'b0;
            ref_lost_last <= 1'b0;
        end else begin
            ref_tick <= ~ref_tick;
            restart_toggle <= restart_toggle ^ restart;
            ref_lost_last <= ref_lost_sync;
        end

    rumelo_watchdog #(.TIMEOUT(WATCHDOG)) watchdog (
        .fb_clk(fb_clk), .fb_rst_n(fb_rst_n),
        .ref_tick(ref_tick), .restart_toggle(restart_toggle), .ref_lost(ref_lost)
    );

    rumelo_sync ref_lost_sampler (.clk(ctrl_clk), .rst_n(ctrl_rst_n), .d(ref_lost), .q(ref_lost_sync));
    assign lost = ref_lost_sync && !ref_lost_last;

    // counting
    rumelo_fb_counter fb_counter (
        .fb_clk(fb_clk), .fb_rst_n(fb_rst_n), .clk(ctrl_clk), .rst_n(ctrl_rst_n), .edges(edges)
    );

    rumelo_window #(.SEARCH_CYCLES(SEARCH_CYCLES), .LOCK_CYCLES(LOCK_CYCLES)) window (
        .clk(ctrl_clk), .rst_n(ctrl_rst_n),
        .run(counting || closed), .lock_window(closed), .edges(edges),
        .done(done), .error(error)
    );

    rumelo_lock_detect #(
        .LOCK_WINDOWS(LOCK_WINDOWS), .LOCK_TOLERANCE(LOCK_TOLERANCE), .LOL_CARRY(LOL_CARRY)
    ) lock_detect (
        .clk(ctrl_clk), .rst_n(ctrl_rst_n),
        .closed(closed), .done(done), .error(error), .lost(lost),
        .locked(locked), .lol_set(lol_set)
    );

    // sequencing and tracking
    rumelo_tracker #(.DEBOUNCE(DEBOUNCE), .WAIT(TRACK_WAIT)) tracker (
        .clk(ctrl_clk), .rst_n(ctrl_rst_n),
        .active(closed), .track_en(track_en), .vt_hi(vt_hi_sync), .vt_lo(vt_lo_sync), .band(band),
        .step_up(step_up), .step_down(step_down), .limit(limit)
    );

    rumelo_sequencer #(
        .READY_TIMEOUT(READY_TIMEOUT), .BANK_WAIT(BANK_WAIT), .CAL_TOLERANCE(CAL_TOLERANCE)
    ) sequencer (
        .clk(ctrl_clk), .rst_n(ctrl_rst_n),
        .enable(enable), .restart(restart), .force_band(force_band), .force_code(force_code),
        .ready(ready_sync), .lost(lost), .done(done), .error(error), .locked(locked),
        .step_up(step_up), .step_down(step_down), .limit(limit),
        .state(state), .band(band), .en(seq_en), .preset(seq_preset), .cal_fail(cal_fail),
        .closed(closed), .counting(counting), .ready_fall(ready_fall), .track_limit(track_limit)
    );

    assign en = seq_en && !ref_lost;
    assign preset = seq_preset || ref_lost;

    // registers
    rumelo_regs registers (
        .clk(ctrl_clk), .rst_n(ctrl_rst_n),
        .sel(sel), .write(write), .addr(addr), .wdata(wdata),
        .locked(locked), .lol_set(lol_set), .ready_fall(ready_fall), .cal_fail(cal_fail),
        .ref_lost(ref_lost_sync), .track_limit(track_limit), .done(done), .error(error),
        .band(band), .state(state),
        .enable(enable), .track_en(track_en), .restart(restart),
        .force_band(force_band), .force_code(force_code), .lol(lol), .rdata(rdata)
    );

endmodule
