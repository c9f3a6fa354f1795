// Successive-approximation sequencer of the luzdriftsar converter.
`timescale 1ns/1ps

module sar_ctrl (
    input  wire       clk,
    input  wire       rst,       // asynchronous, active high
    input  wire       start,
    input  wire       decision,  // high keeps the trial bit
    output wire       track,
    output reg        az,
    output wire       latch,
    output reg        preset,
    output reg  [9:0] trial,
    output reg  [9:0] code,
    output reg        done
);

    // CYCLE COUNTER
    localparam logic [3:0] SAMPLE_CYCLE = 4'd3;
    localparam logic [3:0] FIRST_TRIAL  = 4'd4;
    localparam logic [3:0] LAST_TRIAL   = 4'd13;
    localparam logic [3:0] DONE_CYCLE   = 4'd15;

    logic       busy;        // low while idling in track
    logic [3:0] cycle;
    logic       next_busy;
    logic [3:0] next_cycle;

    always_comb begin
        if (!busy || cycle == DONE_CYCLE) begin
            next_busy  = start;
            next_cycle = 4'd0;
        end else begin
            next_busy  = 1'b1;
            next_cycle = cycle + 4'd1;
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            busy  <= 1'b0;
            cycle <= 4'd0;
        end else begin
            busy  <= next_busy;
            cycle <= next_cycle;
        end
    end

    // PHASE OUTPUTS
    logic next_hold;       // sampling or trials in the next cycle
    logic next_evaluate;   // trials in the next cycle
    logic next_preset;     // idle, or cycle 14, 15 or 0 next
    logic track_late;      // az delayed to the falling edge
    logic latch_enable;

    assign next_hold     = next_busy && next_cycle >= SAMPLE_CYCLE && next_cycle <= LAST_TRIAL;
    assign next_evaluate = next_busy && next_cycle >= FIRST_TRIAL && next_cycle <= LAST_TRIAL;

    // Preset holds top and cref on the preamplifier's replica divider while idle and from the last
    // decision to the edge into cycle 1, so the replica takes the kick of vin's step, which may come
    // as early as cycle 14, and auto-zero only has a few millivolts left to settle before az falls.
    assign next_preset = !next_busy || next_cycle > LAST_TRIAL || next_cycle == 4'd0;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            az           <= 1'b0;
            latch_enable <= 1'b0;
            preset       <= 1'b0;
            done         <= 1'b0;
        end else begin
            az           <= !next_hold;
            latch_enable <= next_evaluate;
            preset       <= next_preset;
            done         <= next_busy && next_cycle == DONE_CYCLE;
        end
    end

    // Track opens half a cycle after az, so the top plate is sampled before the bottom plates.
    always_ff @(negedge clk or posedge rst) begin
        if (rst)
            track_late <= 1'b0;
        else
            track_late <= az;
    end

    assign track = az | track_late;

    // The enable only changes at rising edges, while clk is high, so the gated latch clock has no glitch.
    assign latch = latch_enable & ~clk;

    // SAR REGISTER
    logic [3:0] bit_index;   // bit whose decision is taken at this edge

    assign bit_index = LAST_TRIAL - cycle;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            trial <= 10'd0;
        end else if (busy && cycle >= FIRST_TRIAL && cycle < LAST_TRIAL) begin
            for (int k = 1; k < 10; k++) begin
                if (k == bit_index) begin
                    trial[k]     <= decision;
                    trial[k - 1] <= 1'b1;
                end
            end
        end else if (next_hold && next_cycle <= FIRST_TRIAL) begin
            // Load the MSB trial with the sampling edge and hold it through the sample cycle, so
            // that b7 goes from vin straight to vrefp as track falls. Left on vrefn until the first
            // trial, the main plates pulled top below vss at ff, 1.7 V, 70 C.
            trial <= 10'b10_0000_0000;
        end else begin
            trial <= 10'd0;
        end
    end

    // CODE REGISTER
    // code loads once a conversion, so its flops take a clock gated by a latch that is open
    // while clk is low. Clocked every cycle, they added 4.7 uW to the routed logic at tt.
    logic code_load;
    logic code_enable;     // code_load held through the high phase of clk
    logic code_clock;

    assign code_load = busy && cycle == LAST_TRIAL;

    always_latch begin
        if (!clk)
            code_enable <= code_load;
    end

    assign code_clock = clk & code_enable;

    always_ff @(posedge code_clock or posedge rst) begin
        if (rst)
            code <= 10'd0;
        else
            code <= {trial[9:1], decision};
    end

endmodule
