`timescale 1ns/1ps
// Start-up sequencer and band search. From its reset state (band 8, pump off, preset on) it waits
// for ready and then runs a binary search, in which each trial waits BANK_WAIT cycles for the bank
// lines and counts one search window with the preset on. The nearest trial's band is used, and the
// loop closes unless even that one is more than CAL_TOLERANCE edges off. A band that the lines do not
// hold yet (a forced one, or a nearest trial other than the last) gets BANK_WAIT before the loop closes. ready falling sends it back
// to the reset state, while cal_fail and a lost reference hold the preset on and the pump off until
// a restart.

module rumelo_sequencer #(
    parameter int READY_TIMEOUT = 7500,
    parameter int BANK_WAIT = 2250,
    parameter int CAL_TOLERANCE = 20
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               restart,
    input  logic               force_band,
    input  logic [3:0]         force_code,
    input  logic               ready,
    input  logic               lost,
    input  logic               done,
    input  logic signed [15:0] error,
    input  logic               locked,
    input  logic               step_up,
    input  logic               step_down,
    input  logic               limit,
    output logic [2:0]         state,
    output logic [3:0]         band,
    output logic               en,
    output logic               preset,
    output logic               cal_fail,
    output logic               closed,
    output logic               counting,
    output logic               ready_fall,
    output logic               track_limit
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] WAIT_READY = 3'd1;
    localparam logic [2:0] SETTLE = 3'd2;
    localparam logic [2:0] COUNT = 3'd3;
    localparam logic [2:0] CLOSED = 3'd4;
    localparam logic [2:0] FAIL = 3'd5;
    localparam logic [2:0] LOST = 3'd6;
    localparam logic [2:0] ARRIVE = 3'd7;

    localparam logic [3:0] PRESET_BAND = 4'd8;
    localparam int TIMER_BITS = $clog2((READY_TIMEOUT > BANK_WAIT ? READY_TIMEOUT : BANK_WAIT) + 1);

    logic [2:0]            next_state;
    logic [3:0]            next_band;
    logic [TIMER_BITS-1:0] timer;
    logic                  ready_last;
    logic                  ever_locked;
    logic                  next_track_limit;

    // search bits and best trial
    logic [3:0]  code;
    logic [3:0]  probe;
    logic [3:0]  best_band;
    logic [15:0] best_size;
    logic [3:0]  next_code;
    logic [3:0]  next_probe;
    logic [3:0]  next_best_band;
    logic [15:0] next_best_size;
    logic [15:0] error_size;

    assign error_size = error < 0 ? 16'(-error) : 16'(error);
    assign ready_fall = ready_last && !ready;

    always_comb begin
        next_state = state;
        next_band = band;
        next_code = code;
        next_probe = probe;
        next_best_band = best_band;
        next_best_size = best_size;
        next_track_limit = track_limit;

        case (state)
            IDLE: begin
                next_band = PRESET_BAND;
                next_track_limit = 1'b0;
                next_state = WAIT_READY;
            end

            WAIT_READY:
                if (ready && force_band) begin
                    next_band = force_code;
                    next_state = ARRIVE;
                end else if (ready) begin
                    next_code = 4'd0;
                    next_probe = 4'b1000;
                    next_band = 4'b1000;
                    next_best_size = 16'hffff;
                    next_state = SETTLE;
                end else if (timer == TIMER_BITS'(READY_TIMEOUT - 1))
                    next_state = FAIL;

            SETTLE:
                if (timer == TIMER_BITS'(BANK_WAIT - 1))
                    next_state = COUNT;

            COUNT:
                if (done) begin
                    if (error_size < best_size) begin
                        next_best_size = error_size;
                        next_best_band = band;
                    end
                    if (error < 0)
                        next_code = code | probe;
                    next_probe = probe >> 1;

                    // Code 0 is the one code that the bits never try, so it gets a trial of its
                    // own when every trial was fast.
                    if (next_probe != 4'd0) begin
                        next_band = next_code | next_probe;
                        next_state = SETTLE;
                    end else if (probe != 4'd0 && next_code == 4'd0) begin
                        next_band = 4'd0;
                        next_state = SETTLE;
                    end else begin
                        next_band = next_best_band;
                        if (next_best_size > 16'(CAL_TOLERANCE))
                            next_state = FAIL;
                        else
                            next_state = next_best_band == band ? CLOSED : ARRIVE;
                    end
                end

            // The pump must not come on while lines still slew from the last band, or vtune runs to
            // a rail and the tracker steps away from the target.
            ARRIVE:
                if (timer == TIMER_BITS'(BANK_WAIT - 1))
                    next_state = CLOSED;

            CLOSED:
                if (limit && !ever_locked)
                    next_state = FAIL;
                else if (limit)
                    next_track_limit = 1'b1;
                else if (step_up) begin
                    next_band = band + 4'd1;
                    next_track_limit = 1'b0;
                end else if (step_down) begin
                    next_band = band - 4'd1;
                    next_track_limit = 1'b0;
                end

            default: ;
        endcase

        // A brown-out in cal_fail or with the reference lost resets the band but keeps the state
        // until a restart.
        if (!ready && (state == SETTLE || state == COUNT || state == ARRIVE || state == CLOSED)) begin
            next_band = PRESET_BAND;
            next_state = IDLE;
        end else if (ready_fall)
            next_band = PRESET_BAND;
        if (lost)
            next_state = LOST;
        if (restart || !enable) begin
            next_band = PRESET_BAND;
            next_state = IDLE;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            band <= PRESET_BAND;
            en <= 1'b0;
            preset <= 1'b1;
            cal_fail <= 1'b0;
            closed <= 1'b0;
            counting <= 1'b0;
            timer <= '0;
            ready_last <= 1'b0;
            ever_locked <= 1'b0;
            track_limit <= 1'b0;
            code <= 4'd0;
            probe <= 4'd0;
            best_band <= PRESET_BAND;
            best_size <= 16'hffff;
        end else begin
            state <= next_state;
            band <= next_band;
            en <= next_state == CLOSED;
            preset <= next_state != CLOSED;
            cal_fail <= next_state == FAIL;
            closed <= next_state == CLOSED;
            counting <= next_state == COUNT;
            timer <= next_state == state ? timer + 1'b1 : '0;
            ready_last <= ready;
            ever_locked <= next_state == CLOSED && (ever_locked || locked);
            track_limit <= next_track_limit;
            code <= next_code;
            probe <= next_probe;
            best_band <= next_best_band;
            best_size <= next_best_size;
        end

endmodule
