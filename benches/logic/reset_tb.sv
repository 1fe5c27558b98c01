`timescale 1ns/1ps
// Unknown outputs of rumelo_ctrl during reset and just after its release

module reset_tb;

    localparam real REF_HALF = 1000.0 / 300.0;
    localparam real FB_HALF = 3.2;
    localparam int OUTPUT_BITS = 19;

    // A power-on reset is low from the start and has no falling edge, so the logic must come out
    // of it on its clocks alone.
    logic       rst_n = 1'b0;
    logic       ref_clk = 1'b0;
    logic       fb_clk = 1'b0;
    logic       ready = 1'b1;
    logic       vt_hi = 1'b0;
    logic       vt_lo = 1'b1;
    logic       sel = 1'b1;
    logic       write = 1'b0;
    logic [2:0] addr = 3'd0;
    logic [7:0] wdata = 8'h00;
    wire        ctrl_clk;
    wire  [3:0] band;
    wire        en;
    wire        preset;
    wire        ref_lost;
    wire        locked;
    wire        lol;
    wire        cal_fail;
    wire  [7:0] rdata;

    rumelo_ctrl dut (.*);

    always #(REF_HALF) ref_clk = ~ref_clk;
    always #(FB_HALF) fb_clk = ~fb_clk;

    // every register on the read port
    always @(posedge ref_clk) addr <= addr + 3'd1;

    wire [OUTPUT_BITS-1:0] outputs = {ctrl_clk, band, en, preset, ref_lost, locked, lol, cal_fail, rdata};
    logic [OUTPUT_BITS-1:0] unknown = '0;
    bit sampling = 1'b0;

    always #0.5
        if (sampling)
            for (int index = 0; index < OUTPUT_BITS; index++)
                if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                    unknown[index] = 1'b1;

    initial begin
        // first edges of both clocks, then 1 us of reset and 10 ctrl_clk cycles after it
        #20 sampling = 1'b1;
        #1000 rst_n = 1'b1;
        #(20.0 * 2.0 * REF_HALF * 2.0);
        sampling = 1'b0;
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
