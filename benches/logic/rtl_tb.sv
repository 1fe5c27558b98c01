`timescale 1ns/1fs
// Register and sequencing checks of rumelo_ctrl with a behavioural feedback clock

module rtl_tb;

    localparam real REF_PERIOD = 1000.0 / 150.0;
    localparam real CTRL_PERIOD = 2.0 * REF_PERIOD;
    localparam real STEP = 0.013;

    logic       rst_n = 1'b1;
    logic       ref_clk = 1'b0;
    logic       fb_clk = 1'b0;
    logic       ready = 1'b0;
    logic       vt_hi = 1'b0;
    logic       vt_lo = 1'b0;
    logic       sel = 1'b0;
    logic       write = 1'b0;
    logic [2:0] addr = 3'd0;
    logic [7:0] wdata = 8'd0;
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

    // reference, stopped by clearing ref_run
    bit ref_run = 1'b1;
    always #(REF_PERIOD / 2.0) if (ref_run) ref_clk = ~ref_clk;

    // Feedback stand-in. With by_band set its frequency follows the band as
    // 150 MHz * (1 + STEP * (band - target)), otherwise it is 150 MHz * ratio. swallow removes
    // that many edges.
    real fb_ratio = 1.0;
    bit  by_band = 1'b0;
    real target = 8.0;
    int  swallow = 0;
    real fb_period;

    always @* fb_period = REF_PERIOD / (by_band ? 1.0 + STEP * (real'(band) - target) : fb_ratio);

    initial begin
        #(REF_PERIOD / 4.0);
        forever begin
            #(fb_period / 2.0);
            if (swallow > 0 && !fb_clk) begin
                #(fb_period / 2.0);
                swallow--;
            end else
                fb_clk = ~fb_clk;
        end
    end

    int failures = 0;
    logic [7:0] value;
    real taken;

    task automatic check(input string name, input bit ok);
        $display("check %s %s", name, ok ? "pass" : "fail");
        if (!ok) begin
            failures++;
            $display("  at %0.3f us: band %0d en %b preset %b cal_fail %b locked %b lol %b ref_lost %b read %h taken %0.3f",
                     $realtime / 1000.0, band, en, preset, cal_fail, locked, lol, ref_lost, value, taken);
        end
    endtask

    task automatic wait_us(input real time_us);
        #(time_us * 1000.0);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ctrl_clk);
    endtask

    task automatic write_reg(input logic [2:0] where, input logic [7:0] data);
        @(negedge ctrl_clk);
        sel = 1'b1;
        write = 1'b1;
        addr = where;
        wdata = data;
        @(negedge ctrl_clk);
        sel = 1'b0;
        write = 1'b0;
    endtask

    task automatic read_reg(input logic [2:0] where, output logic [7:0] data);
        @(negedge ctrl_clk);
        sel = 1'b1;
        addr = where;
        #1;
        data = rdata;
        sel = 1'b0;
    endtask

    task automatic power_up(input bit ready_level);
        rst_n = 1'b0;
        ready = 1'b0;
        vt_hi = 1'b0;
        vt_lo = 1'b0;
        swallow = 0;
        ref_run = 1'b1;
        #200;
        rst_n = 1'b1;
        ready = ready_level;
    endtask

    // time in us until the condition holds, or -1 after limit_us
    realtime start_time;
`define WAIT_FOR(condition, limit_us, taken) \
    begin \
        start_time = $realtime; \
        taken = -1.0; \
        while ($realtime - start_time < (limit_us) * 1000.0) begin \
            if (condition) begin \
                taken = ($realtime - start_time) / 1000.0; \
                break; \
            end \
            #1; \
        end \
    end

    task automatic search_ends_on(input string name, input real where, input logic [3:0] expected);
        power_up(1'b1);
        by_band = 1'b1;
        target = where;
        `WAIT_FOR(en === 1'b1, 400.0, taken)
        check(name, taken > 0.0 && band == expected && !cal_fail && preset == 1'b0);
        by_band = 1'b0;
    endtask

    task automatic first_count(input string name, input real ratio, input logic [7:0] expected);
        power_up(1'b1);
        fb_ratio = ratio;
        `WAIT_FOR(band[3] === 1'b0, 60.0, taken)
        if (taken < 0.0)
            `WAIT_FOR(band[2] === 1'b1, 1.0, taken)
        read_reg(3'd3, value);
        check(name, taken >= 0.0 && value == expected);
        fb_ratio = 1.0;
    endtask

    initial begin

        // reset values, during reset and after release
        #1 rst_n = 1'b0;
        #100;
        check("reset_outputs", band == 4'd8 && en == 1'b0 && preset == 1'b1 && !cal_fail && !locked && !lol && !ref_lost);
        power_up(1'b0);
        cycles(8);
        check("reset_band", band == 4'd8 && en == 1'b0 && preset == 1'b1);
        read_reg(3'd0, value);
        check("reset_ctrl", value == 8'h05);
        read_reg(3'd1, value);
        check("reset_band_register", value == 8'h08);
        read_reg(3'd2, value);
        check("reset_status", value == 8'h00);
        write_reg(3'd0, 8'h07);
        read_reg(3'd0, value);
        check("hold_reserved", value == 8'h05);

        // ready held low: cal_fail 100 us after reset, and a restart waits again
        wait_us(99.0);
        check("ready_wait", !cal_fail && preset && !en);
        wait_us(2.0);
        check("ready_timeout", cal_fail && preset && !en && band == 4'd8);
        read_reg(3'd2, value);
        check("ready_timeout_status", value == 8'h08);
        read_reg(3'd5, value);
        check("ready_timeout_state", value == 8'd5);
        write_reg(3'd0, 8'h0d);
        cycles(4);
        read_reg(3'd5, value);
        check("restart_clears", !cal_fail && value == 8'd1 && preset && !en);
        wait_us(98.0);
        check("restart_waits", !cal_fail);
        wait_us(3.0);
        check("restart_times_out", cal_fail);

        // count error of the first search window
        first_count("count_plus_2", 1.002, 8'd2);
        first_count("count_plus_5", 1.005, 8'd5);
        first_count("count_minus_5", 0.995, -8'sd5);

        // band search
        search_ends_on("search_below", 5.2, 4'd5);
        search_ends_on("search_above", 10.8, 4'd11);
        search_ends_on("search_code_0", -0.3, 4'd0);
        power_up(1'b1);
        by_band = 1'b1;
        target = 17.0;
        `WAIT_FOR(cal_fail === 1'b1, 400.0, taken)
        check("search_short", taken > 0.0 && !en && preset);
        by_band = 1'b0;

        // lock, loss of lock and its sticky bit
        power_up(1'b0);
        fb_ratio = 1.0;
        write_reg(3'd1, 8'h17);
        ready = 1'b1;
        wait_us(20.0);
        check("force_waits", band == 4'd7 && !en && preset);
        `WAIT_FOR(locked === 1'b1, 200.0, taken)
        check("lock", taken > 60.0 && taken < 90.0 && band == 4'd7 && en && !preset);
        // 4.80 GHz held 2 MHz beyond the fine range: 0.85 edge a window
        fb_ratio = 1.000417;
        `WAIT_FOR(lol === 1'b1, 120.0, taken)
        check("lol_one_edge_a_window", taken > 0.0 && !locked);
        fb_ratio = 1.0;
        `WAIT_FOR(locked === 1'b1, 200.0, taken)
        read_reg(3'd2, value);
        check("lol_sticky", taken > 0.0 && lol && value[1:0] == 2'b11);
        write_reg(3'd2, 8'h02);
        read_reg(3'd2, value);
        check("lol_clear", !lol && value[1:0] == 2'b01);
        swallow = 3;
        `WAIT_FOR(lol === 1'b1, 40.0, taken)
        check("lol_slip", taken > 0.0);
        write_reg(3'd2, 8'h02);

        // ready falling while locked
        `WAIT_FOR(locked === 1'b1, 200.0, taken)
        ready = 1'b0;
        `WAIT_FOR(preset === 1'b1, 1.0, taken)
        cycles(2);
        check("ready_fall", taken >= 0.0 && taken < 4.0 * CTRL_PERIOD / 1000.0 && band == 4'd8 && !en && !locked);
        read_reg(3'd2, value);
        check("ready_lost", value[2]);
        write_reg(3'd2, 8'h04);
        read_reg(3'd2, value);
        check("ready_lost_clear", !value[2]);

        // reference stopped for 2 us while locked
        ready = 1'b1;
        `WAIT_FOR(locked === 1'b1, 200.0, taken)
        ref_run = 1'b0;
        `WAIT_FOR(ref_lost === 1'b1, 2.0, taken)
        check("ref_lost_time", taken > 0.9 && taken < 1.2);
        check("ref_lost_forces", !en && preset);
        wait_us(2.0 - taken);
        ref_run = 1'b1;
        cycles(20);
        read_reg(3'd2, value);
        check("ref_lost_held", ref_lost && !en && preset && !locked && lol && value[4]);
        write_reg(3'd0, 8'h0d);
        write_reg(3'd2, 8'h02);
        // a forced band waits 30 us for its lines before the loop closes
        wait_us(31.0);
        check("ref_lost_restart", !ref_lost && en && !preset && band == 4'd7);

        // tracker
        `WAIT_FOR(locked === 1'b1, 200.0, taken)
        vt_hi = 1'b1;
        `WAIT_FOR(band[3] === 1'b1, 5.0, taken)
        check("tracker_up", taken > 1.9 && taken < 2.3 && band == 4'd8);
        wait_us(59.0);
        check("tracker_wait", band == 4'd8);
        wait_us(2.0);
        check("tracker_next", band == 4'd9);
        vt_hi = 1'b0;
        vt_lo = 1'b1;
        wait_us(57.0);
        check("tracker_down_wait", band == 4'd9);
        wait_us(3.0);
        check("tracker_down", band == 4'd8);
        write_reg(3'd0, 8'h01);
        wait_us(65.0);
        check("tracker_off", band == 4'd8);
        write_reg(3'd0, 8'h05);
        vt_lo = 1'b0;

        // code 15 with the monitor still out, before and after lock
        power_up(1'b0);
        fb_ratio = 0.98;
        write_reg(3'd1, 8'h1f);
        ready = 1'b1;
        vt_hi = 1'b1;
        `WAIT_FOR(cal_fail === 1'b1, 100.0, taken)
        check("limit_before_lock", taken > 85.0 && !en && preset);
        power_up(1'b0);
        fb_ratio = 1.0;
        write_reg(3'd1, 8'h1f);
        ready = 1'b1;
        `WAIT_FOR(locked === 1'b1, 200.0, taken)
        vt_hi = 1'b1;
        wait_us(10.0);
        read_reg(3'd2, value);
        check("limit_after_lock", value[5] && !cal_fail && en && band == 4'd15);

        // enable low holds the reset state
        write_reg(3'd0, 8'h04);
        cycles(4);
        read_reg(3'd5, value);
        check("enable_low", value == 8'd0 && band == 4'd8 && !en && preset);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
