`timescale 1ns/1ps
// Register port. Writes take effect at the ctrl_clk edge with sel and write high, and rdata
// follows addr while sel is high. The sticky status bits lol and ready_lost are held here and
// cleared by writing 1 to them; a set in the same cycle wins.

module rumelo_regs (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               sel,
    input  logic               write,
    input  logic [2:0]         addr,
    input  logic [7:0]         wdata,
    input  logic               locked,
    input  logic               lol_set,
    input  logic               ready_fall,
    input  logic               cal_fail,
    input  logic               ref_lost,
    input  logic               track_limit,
    input  logic               done,
    input  logic signed [15:0] error,
    input  logic [3:0]         band,
    input  logic [2:0]         state,
    output logic               enable,
    output logic               track_en,
    output logic               restart,
    output logic               force_band,
    output logic [3:0]         force_code,
    output logic               lol,
    output logic [7:0]         rdata
);

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] BAND = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;
    localparam logic [2:0] COUNT = 3'd3;
    localparam logic [2:0] BAND_IN_USE = 3'd4;
    localparam logic [2:0] STATE = 3'd5;

    logic       ready_lost;
    logic [7:0] count;
    logic       write_ctrl;
    logic       write_band;
    logic       write_status;

    assign write_ctrl = sel && write && addr == CTRL;
    assign write_band = sel && write && addr == BAND;
    assign write_status = sel && write && addr == STATUS;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable <= 1'b1;
            track_en <= 1'b1;
            restart <= 1'b0;
            force_band <= 1'b0;
            force_code <= 4'd8;
            lol <= 1'b0;
            ready_lost <= 1'b0;
            count <= 8'd0;
        end else begin
            restart <= write_ctrl && wdata[3];
            if (write_ctrl) begin
                track_en <= wdata[2];
                enable <= wdata[0];
            end
            if (write_band) begin
                force_band <= wdata[4];
                force_code <= wdata[3:0];
            end

            if (lol_set)
                lol <= 1'b1;
            else if (write_status && wdata[1])
                lol <= 1'b0;
            if (ready_fall)
                ready_lost <= 1'b1;
            else if (write_status && wdata[2])
                ready_lost <= 1'b0;

            // COUNT saturates at the ends of a signed byte
            if (done)
                count <= error > 16'sd127 ? 8'sd127 : error < -16'sd128 ? -8'sd128 : 8'(error);
        end

    always_comb begin
        rdata = 8'd0;
        if (sel)
            case (addr)
                CTRL: rdata = {4'd0, restart, track_en, 1'b0, enable};
                BAND: rdata = {3'd0, force_band, force_code};
                STATUS: rdata = {2'd0, track_limit, ref_lost, cal_fail, ready_lost, lol, locked};
                COUNT: rdata = count;
                BAND_IN_USE: rdata = {4'd0, band};
                STATE: rdata = {5'd0, state};
                default: rdata = 8'd0;
            endcase
    end

endmodule
