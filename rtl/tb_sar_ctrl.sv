// Self-checking testbench of sar_ctrl with an ideal comparator.
`timescale 1ns/1ps

module tb_sar_ctrl;

    localparam real PERIOD = 125.0;   // 8 MHz
    localparam real PROBE  = 20.0;    // sampling delay after each clock edge

    logic       clk = 1'b0;
    logic       rst;              // rises from unknown at time 0, as from a bridge
    logic       start = 1'b0;
    logic       decision = 1'b0;
    wire        track, az, latch, preset, done;
    wire  [9:0] trial, code;

    int         failures = 0;
    int         unknown_outputs = 0;
    int         conversions = 0;
    logic [9:0] level = 10'd0;        // code the comparator model resolves
    logic [9:0] last_code = 10'd0;

    sar_ctrl dut (
        .clk      (clk),
        .rst      (rst),
        .start    (start),
        .decision (decision),
        .track    (track),
        .az       (az),
        .latch    (latch),
        .preset   (preset),
        .trial    (trial),
        .code     (code),
        .done     (done)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // COMPARATOR MODEL
    // The decision is resolved when the latch evaluates and held through the precharge, as the SR latch does.
    always @(posedge latch)
        decision <= (trial <= level);

    // CHECKS
    task automatic expect_true(input string what, input logic condition);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %0.1f ns: %s (track=%b az=%b latch=%b preset=%b trial=%h code=%h done=%b)",
                     $realtime, what, track, az, latch, preset, trial, code, done);
        end
    endtask

    task automatic check_known(input string where);
        // Reduction XOR instead of $isunknown, which misreads concatenations in this Icarus.
        if ((^{track, az, latch, preset, trial, code, done}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN %0.1f ns: %s (track=%b az=%b latch=%b preset=%b trial=%b code=%b done=%b)",
                     $realtime, where, track, az, latch, preset, trial, code, done);
        end
    endtask

    task automatic check_outputs(input string where, input logic exp_track, input logic exp_az,
                                 input logic exp_latch, input logic exp_preset, input logic [9:0] exp_trial,
                                 input logic [9:0] exp_code, input logic exp_done);
        check_known(where);
        expect_true({where, ": track"}, track === exp_track);
        expect_true({where, ": az"}, az === exp_az);
        expect_true({where, ": latch"}, latch === exp_latch);
        expect_true({where, ": preset"}, preset === exp_preset);
        expect_true({where, ": trial"}, trial === exp_trial);
        expect_true({where, ": code"}, code === exp_code);
        expect_true({where, ": done"}, done === exp_done);
    endtask

    // Checks one idle cycle, entered just after its rising edge.
    task automatic idle_cycle(input string where);
        #(PROBE);
        check_outputs({where, " high half"}, 1'b1, 1'b1, 1'b0, 1'b1, 10'd0, last_code, 1'b0);
        @(negedge clk);
        #(PROBE);
        check_outputs({where, " low half"}, 1'b1, 1'b1, 1'b0, 1'b1, 10'd0, last_code, 1'b0);
        @(posedge clk);
    endtask

    // Checks one conversion, entered just after the rising edge that starts cycle 0, and returns
    // just after the rising edge that follows cycle 15.
    task automatic conversion(input logic [9:0] value, input logic hold_start);
        logic [9:0] exp_trial;
        logic       exp_track_high, exp_track_low, exp_az, exp_latch_low, exp_preset;
        logic [9:0] exp_code;
        int         bit_index;
        string      where;

        level = value;
        if (!hold_start)
            start = 1'b0;

        for (int cycle = 0; cycle < 16; cycle++) begin
            where = $sformatf("level %0d cycle %0d", value, cycle);

            exp_trial = 10'd0;
            if (cycle == 3)
                exp_trial = 10'b10_0000_0000;   // MSB trial from the sampling edge
            if (cycle >= 4 && cycle <= 13) begin
                bit_index = 13 - cycle;
                exp_trial = ((value >> (bit_index + 1)) << (bit_index + 1)) | (10'd1 << bit_index);
            end
            exp_az         = !(cycle >= 3 && cycle <= 13);
            exp_track_high = !(cycle >= 4 && cycle <= 13);
            exp_track_low  = exp_az;
            exp_latch_low  = cycle >= 4 && cycle <= 13;
            exp_preset     = cycle == 0 || cycle >= 14;
            exp_code       = cycle >= 14 ? value : last_code;

            #(PROBE);
            check_outputs({where, " high half"}, exp_track_high, exp_az, 1'b0, exp_preset,
                          exp_trial, exp_code, cycle == 15);
            @(negedge clk);
            #(PROBE);
            check_outputs({where, " low half"}, exp_track_low, exp_az, exp_latch_low, exp_preset,
                          exp_trial, exp_code, cycle == 15);
            @(posedge clk);
        end

        last_code = value;
        conversions++;
    endtask

    // Asserts start ahead of the next rising edge and returns just after that edge.
    task automatic launch();
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
    endtask

    // STIMULUS
    logic [9:0] levels [$] = '{10'd0, 10'd1023, 10'd512, 10'd511, 10'd341, 10'd682, 10'd1, 10'd1022};
    int seed = 20240613;
    int done_count = 0;

    always @(posedge done) done_count++;

    initial begin
        // reset
        rst = 1'b1;
        #(PROBE);
        check_outputs("in reset", 1'b0, 1'b0, 1'b0, 1'b0, 10'd0, 10'd0, 1'b0);
        #(2.3 * PERIOD);
        check_outputs("in reset, clock running", 1'b0, 1'b0, 1'b0, 1'b0, 10'd0, 10'd0, 1'b0);
        rst = 1'b0;
        @(posedge clk);
        repeat (3) idle_cycle("idle after reset");

        // single conversion, then idle
        launch();
        conversion(10'd600, 1'b0);
        repeat (3) idle_cycle("idle after single conversion");

        // back to back
        launch();
        for (int i = 0; i < levels.size(); i++)
            conversion(levels[i], 1'b1);
        repeat (8)
            conversion($urandom(seed) % 1024, 1'b1);
        conversion(10'd77, 1'b0);
        repeat (2) idle_cycle("idle after back-to-back run");

        // start seen only at the end of a conversion
        launch();
        start = 1'b0;
        #(5 * PERIOD);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (9) @(posedge clk);
        #(PROBE);
        expect_true("no restart within a conversion", done === 1'b1);
        @(posedge clk);
        #(PROBE);
        expect_true("idle after ignored start",
                    track === 1'b1 && az === 1'b1 && preset === 1'b1 && done === 1'b0);
        last_code = code;
        conversions++;

        // asynchronous reset in the trials
        launch();
        start = 1'b0;
        repeat (6) @(posedge clk);
        #(PROBE);
        expect_true("in trials before reset",
                    latch === 1'b0 && track === 1'b0 && preset === 1'b0 && trial !== 10'd0);
        rst = 1'b1;
        #5;
        check_outputs("reset within trials", 1'b0, 1'b0, 1'b0, 1'b0, 10'd0, 10'd0, 1'b0);
        @(negedge clk);
        #(PROBE);
        check_outputs("reset within trials, low half", 1'b0, 1'b0, 1'b0, 1'b0, 10'd0, 10'd0, 1'b0);
        #(PERIOD / 4.0);
        rst = 1'b0;
        last_code = 10'd0;
        @(posedge clk);
        repeat (2) idle_cycle("idle after second reset");
        launch();
        conversion(10'd300, 1'b0);
        idle_cycle("idle after recovery");

        expect_true("one done pulse a conversion", done_count == conversions);

        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "sar_ctrl testbench failed");
        $finish;
    end

    // Unknown outputs are counted at every edge after the first reset, whatever the checks above expect.
    always @(clk) begin
        #(1);
        if (!rst)
            check_known($sformatf("edge at %0.1f ns", $realtime));
    end

endmodule
