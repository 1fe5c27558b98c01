`timescale 1ns/1fs
// Control logic in the long-run loop, with a case's reset, ready and register writes from case.svh

module long_harness (
    input  logic [3:0] sense,
    output logic [5:0] drive
);
    `include "case.svh"

    logic       rst_n;
    logic       ready = 1'b0;
    logic       sel = 1'b1;
    logic       write = 1'b0;
    logic [2:0] addr = WATCH;
    logic [7:0] wdata = 8'd0;
    logic       ctrl_clk;
    logic [3:0] band;
    logic       en, preset, ref_lost, locked, lol, cal_fail;
    logic [7:0] rdata;
    integer     log;

    // The reference comes from the deck, and the harness keeps no clock or timer of its own, because
    // an input edge that reaches Icarus at the time of one of its own events is lost. Edge times
    // aren't logged here either, since Icarus takes an input at its last event time.
    wire ref_clk = sense[3];
    wire fb_clk = sense[2];
    wire vt_hi = sense[1];
    wire vt_lo = sense[0];

    assign drive = {band, en, preset};

    rumelo_ctrl logic_under_test (
        .rst_n, .ref_clk, .fb_clk, .ready, .vt_hi, .vt_lo, .sel, .write, .addr, .wdata,
        .ctrl_clk, .band, .en, .preset, .ref_lost, .locked, .lol, .cal_fail, .rdata
    );

    // reset and ready
    initial begin
        // from unknown to low, so that the logic's asynchronous reset sees an edge
        rst_n = 1'b0;
        log = $fopen("harness.log", "w");
        $fdisplay(log, "columns time_ns band en preset locked lol cal_fail ref_lost ready vt_hi vt_lo rdata");
        #(RESET_END);
        rst_n = 1'b1;
    end

    initial begin
        if (READY_RISE >= 0) begin
            #(READY_RISE);
            ready = 1'b1;
        end
        if (READY_FALL > READY_RISE) begin
            #(READY_FALL - READY_RISE);
            ready = 1'b0;
        end
    end

    // register writes of the case, each between two falling edges of ctrl_clk
    task automatic write_at(input real at, input logic [2:0] target, input logic [7:0] value);
        #(at - $realtime);
        @(negedge ctrl_clk);
        addr = target;
        wdata = value;
        write = 1'b1;
        @(negedge ctrl_clk);
        write = 1'b0;
        addr = WATCH;
        $fdisplay(log, "w %.6f %0d %0d", $realtime, target, value);
    endtask

    initial begin
        `CASE_WRITES
    end

    // outputs and the watched register, once a time step
    always @(band, en, preset, locked, lol, cal_fail, ref_lost, ready, vt_hi, vt_lo, rdata)
        $fstrobe(log, "s %.6f %0d %b %b %b %b %b %b %b %b %b %0d", $realtime, band, en, preset, locked, lol,
                 cal_fail, ref_lost, ready, vt_hi, vt_lo, rdata);

    initial begin
        #(STOP);
        $fdisplay(log, "end %.6f", $realtime);
        $fflush(log);
    end
endmodule
