// Register block

`timescale 1ns / 1ps

module thudra_regs (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // Settings
    output logic        enable,
    output logic        spread_on,
    output logic        cancel_on,
    output logic        adapt_on,
    output logic [24:0] word,
    output logic        mode,
    output logic [9:0]  depth,
    output logic [15:0] half_period,
    output logic [4:0]  base_low,
    output logic [4:0]  base_high,
    output logic [2:0]  tail_start,
    output logic [11:0] gain_start_low,
    output logic [11:0] gain_start_high,
    output logic [2:0]  adapt_step,
    output logic        restart,
    output logic        research,
    output logic        math_start,

    // Read-back
    input  logic        lock,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        ref_lost,
    input  logic        unreachable,
    input  logic        mode_fail,
    input  logic        early,
    input  logic        math_busy,
    input  logic [3:0]  state,
    input  logic [1:0]  tries,
    input  logic [3:0]  band,
    input  logic [4:0]  pump_code,
    input  logic        gain_valid,
    input  logic [12:0] gain,
    input  logic [11:0] last_count
);

    localparam logic [4:0] CONTROL = 5'h00;
    localparam logic [4:0] CHANNEL_FRACTION = 5'h01;
    localparam logic [4:0] CHANNEL = 5'h02;
    localparam logic [4:0] SPREAD_DEPTH = 5'h03;
    localparam logic [4:0] SPREAD_HALF_PERIOD = 5'h04;
    localparam logic [4:0] PUMP_BASE_LOW = 5'h05;
    localparam logic [4:0] PUMP_BASE_HIGH = 5'h06;
    localparam logic [4:0] TAIL_START = 5'h07;
    localparam logic [4:0] GAIN_START_LOW = 5'h08;
    localparam logic [4:0] ADAPT_STEP = 5'h09;
    localparam logic [4:0] GAIN_START_HIGH = 5'h0A;
    localparam logic [4:0] STATUS = 5'h10;
    localparam logic [4:0] CALIBRATION = 5'h11;
    localparam logic [4:0] GAIN = 5'h12;
    localparam logic [4:0] LAST_COUNT = 5'h13;

    // Channel windows in 5.20, each edge the word nearest the plan's figure
    localparam logic [24:0] LOW_MIN = 25'd20468204;
    localparam logic [24:0] LOW_MAX = 25'd21474836;
    localparam logic [24:0] HIGH_MIN = 25'd27850179;
    localparam logic [24:0] HIGH_MAX = 25'd29192356;

    localparam logic [24:0] WORD_RESET = 25'd28521267;
    localparam logic [15:0] DEPTH_MAX = 16'd655;
    localparam logic [15:0] HALF_PERIOD_MIN = 16'd250;
    localparam logic [15:0] BASE_MIN = 16'd8;
    localparam logic [15:0] BASE_MAX = 16'd31;
    localparam logic [15:0] TAIL_MIN = 16'd1;
    localparam logic [15:0] TAIL_MAX = 16'd7;
    localparam logic [15:0] GAIN_START_MAX = 16'd4095;
    // Start gains per pump code: 100 uA a code for one oscillator period at 20.0 and 27.2 over the
    // DAC's 43.1 fC a code, with 10 fraction bits
    localparam logic [11:0] GAIN_START_LOW_RESET = 12'd950;
    localparam logic [11:0] GAIN_START_HIGH_RESET = 12'd699;
    localparam logic [15:0] STEP_MAX = 16'd7;

    logic [15:0] fraction_staged;
    logic        clamped;
    logic        math_pending;

    // Form the channel from the staged fraction and this write, then clamp it to its mode's window
    logic [24:0] channel_written;
    logic        mode_written;
    logic [24:0] channel_min;
    logic [24:0] channel_max;
    logic [24:0] channel_clamped;
    logic        channel_out;

    assign channel_written = {wdata[8:4], wdata[3:0], fraction_staged};
    assign mode_written = wdata[12];
    assign channel_min = mode_written ? HIGH_MIN : LOW_MIN;
    assign channel_max = mode_written ? HIGH_MAX : LOW_MAX;
    assign channel_out = channel_written < channel_min || channel_written > channel_max;
    assign channel_clamped = channel_written < channel_min ? channel_min
                           : channel_written > channel_max ? channel_max : channel_written;

    function automatic logic [15:0] limit(input logic [15:0] value, input logic [15:0] low,
                                          input logic [15:0] high);
        if (value < low)  return low;
        if (value > high) return high;
        return value;
    endfunction

    function automatic logic outside(input logic [15:0] value, input logic [15:0] low,
                                     input logic [15:0] high);
        return value < low || value > high;
    endfunction

    // Take writes
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable          <= 1'b1;
            spread_on       <= 1'b1;
            cancel_on       <= 1'b1;
            adapt_on        <= 1'b1;
            fraction_staged <= WORD_RESET[15:0];
            word            <= WORD_RESET;
            mode            <= 1'b1;
            depth           <= 10'd328;
            half_period     <= 16'd2000;
            base_low        <= 5'd25;
            base_high       <= 5'd25;
            tail_start      <= 3'd3;
            gain_start_low  <= GAIN_START_LOW_RESET;
            gain_start_high <= GAIN_START_HIGH_RESET;
            adapt_step      <= 3'd2;
            restart         <= 1'b0;
            research        <= 1'b0;
            clamped         <= 1'b0;
            math_pending    <= 1'b1;
            math_start      <= 1'b0;
        end else begin
            restart    <= 1'b0;
            research   <= 1'b0;
            math_start <= 1'b0;

            if (we) begin
                case (addr)
                    CONTROL: begin
                        enable    <= wdata[0];
                        spread_on <= wdata[1];
                        cancel_on <= wdata[2];
                        adapt_on  <= wdata[3];
                        restart   <= wdata[4];
                        if (wdata[1] != spread_on) begin
                            math_pending <= 1'b1;
                            research     <= 1'b1;
                        end
                    end
                    CHANNEL_FRACTION: fraction_staged <= wdata;
                    CHANNEL: begin
                        word         <= channel_clamped;
                        mode         <= mode_written;
                        restart      <= 1'b1;
                        math_pending <= 1'b1;
                        if (channel_out) clamped <= 1'b1;
                    end
                    SPREAD_DEPTH: begin
                        depth        <= 10'(limit(wdata, 16'd0, DEPTH_MAX));
                        math_pending <= 1'b1;
                        // A new depth moves the search target only while the spread is on
                        if (spread_on && 10'(limit(wdata, 16'd0, DEPTH_MAX)) != depth) research <= 1'b1;
                        if (outside(wdata, 16'd0, DEPTH_MAX)) clamped <= 1'b1;
                    end
                    SPREAD_HALF_PERIOD: begin
                        half_period  <= limit(wdata, HALF_PERIOD_MIN, 16'hFFFF);
                        math_pending <= 1'b1;
                        if (outside(wdata, HALF_PERIOD_MIN, 16'hFFFF)) clamped <= 1'b1;
                    end
                    PUMP_BASE_LOW: begin
                        base_low     <= 5'(limit(wdata, BASE_MIN, BASE_MAX));
                        math_pending <= 1'b1;
                        if (outside(wdata, BASE_MIN, BASE_MAX)) clamped <= 1'b1;
                    end
                    PUMP_BASE_HIGH: begin
                        base_high    <= 5'(limit(wdata, BASE_MIN, BASE_MAX));
                        math_pending <= 1'b1;
                        if (outside(wdata, BASE_MIN, BASE_MAX)) clamped <= 1'b1;
                    end
                    TAIL_START: begin
                        tail_start <= 3'(limit(wdata, TAIL_MIN, TAIL_MAX));
                        if (outside(wdata, TAIL_MIN, TAIL_MAX)) clamped <= 1'b1;
                    end
                    GAIN_START_LOW: begin
                        gain_start_low <= 12'(limit(wdata, 16'd0, GAIN_START_MAX));
                        if (outside(wdata, 16'd0, GAIN_START_MAX)) clamped <= 1'b1;
                    end
                    GAIN_START_HIGH: begin
                        gain_start_high <= 12'(limit(wdata, 16'd0, GAIN_START_MAX));
                        if (outside(wdata, 16'd0, GAIN_START_MAX)) clamped <= 1'b1;
                    end
                    ADAPT_STEP: begin
                        adapt_step <= 3'(limit(wdata, 16'd0, STEP_MAX));
                        if (outside(wdata, 16'd0, STEP_MAX)) clamped <= 1'b1;
                    end
                    STATUS: if (wdata[6]) clamped <= 1'b0;
                    default: ;
                endcase
            end

            // Start the channel arithmetic once it is free, again if a write came in meanwhile
            if (math_pending && !math_busy && !math_start) begin
                math_start   <= 1'b1;
                math_pending <= 1'b0;
            end
        end
    end

    // Read back, one cycle after the address
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                CONTROL:            rdata <= {12'd0, adapt_on, cancel_on, spread_on, enable};
                CHANNEL_FRACTION:   rdata <= word[15:0];
                CHANNEL:            rdata <= {3'd0, mode, 3'd0, word[24:20], word[19:16]};
                SPREAD_DEPTH:       rdata <= {6'd0, depth};
                SPREAD_HALF_PERIOD: rdata <= half_period;
                PUMP_BASE_LOW:      rdata <= {11'd0, base_low};
                PUMP_BASE_HIGH:     rdata <= {11'd0, base_high};
                TAIL_START:         rdata <= {13'd0, tail_start};
                GAIN_START_LOW:     rdata <= {4'd0, gain_start_low};
                GAIN_START_HIGH:    rdata <= {4'd0, gain_start_high};
                ADAPT_STEP:         rdata <= {13'd0, adapt_step};
                STATUS:             rdata <= {state, 3'd0, math_busy, early, clamped, mode_fail,
                                              unreachable, ref_lost, cal_fail, cal_done, lock};
                CALIBRATION:        rdata <= {5'd0, tries, pump_code, band};
                GAIN:               rdata <= {gain_valid, 2'd0, gain};
                LAST_COUNT:         rdata <= {4'd0, last_count};
                default:            rdata <= '0;
            endcase
        end
    end

endmodule
