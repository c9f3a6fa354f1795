// Self-checking testbench of sar_ctrl inside the converter model.
`timescale 1ns/1ps

module logic_bench;

    localparam real PERIOD = 125.0;   // 8 MHz
    localparam real PROBE  = 20.0;    // check delay after each clock edge
    localparam int  STEPS  = 1020;    // LSBs from vrefn to vrefp
    localparam int  RANDOM_LEVELS = 96;
    localparam int  SINGLE_CONVERSIONS = 48;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    logic       start = 1'b0;
    real        vin = 0.4;
    wire  [9:0] code;
    wire        done;

    luzdriftsar_model dut (
        .clk   (clk),
        .pd    (pd),
        .start (start),
        .vin   (vin),
        .code  (code),
        .done  (done)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    int failures = 0;
    int unknown_outputs = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, what);
    endtask

    // LEVELS
    function automatic real level_of(input int target, input real fraction);
        return dut.vrefn + (target + 0.5 + fraction) * (dut.vrefp - dut.vrefn) / STEPS;
    endfunction

    function automatic logic [9:0] code_of(input real level);
        real position;
        position = $floor((level - dut.vrefn) / (dut.vrefp - dut.vrefn) * STEPS);
        if (position < 0.0)
            return 10'd0;
        if (position > 1023.0)
            return 10'd1023;
        return 10'($rtoi(position));
    endfunction

    // REFERENCE SEQUENCE
    // Follows the conversion sequence of the datasheet from start and the model's rst alone.
    bit         clocked = 1'b0;   // a rising edge seen since rst fell
    bit         busy = 1'b0;
    int         cycle = 0;
    real        sampled;          // vin as track falls
    logic [9:0] expected_code = 10'd0;
    logic [9:0] held_code = 10'd0;
    int         conversions_begun = 0;
    int         conversions_checked = 0;
    int         conversions_finished = 0;
    int         done_pulses = 0;
    bit         armed = 1'b0;     // both edges of clk seen in reset

    task automatic clear_reference();
        clocked = 1'b0;
        busy = 1'b0;
        cycle = 0;
        held_code = 10'd0;
    endtask

    always @(posedge dut.rst)
        clear_reference();

    always @(posedge clk) begin
        if (dut.rst !== 1'b0) begin
            clear_reference();
        end else if (!clocked || !busy || cycle == 15) begin
            clocked = 1'b1;
            busy = start;
            cycle = 0;
            if (start)
                conversions_begun++;
        end else begin
            cycle++;
        end
    end

    // The checks begin at the first falling edge in reset, once the power-on reset has cleared the
    // logic, as the rail coming up would.
    always @(negedge clk)
        if (dut.rst === 1'b1 && $realtime > PERIOD / 2.0)
            armed = 1'b1;

    always @(negedge clk)
        if (dut.rst === 1'b0 && busy && cycle == 3) begin
            sampled = vin;
            expected_code = code_of(vin);
        end

    always @(posedge done)
        if (done === 1'b1)
            done_pulses++;

    // PHASE CHECKS
    function automatic logic [9:0] trial_of(input logic [9:0] value, input int bit_index);
        return ((value >> (bit_index + 1)) << (bit_index + 1)) | (10'd1 << bit_index);
    endfunction

    task automatic expect_bit(input string name, input logic seen, input logic expected, input string where);
        if (seen !== expected)
            fail($sformatf("%s: %s is %b, expected %b", where, name, seen, expected));
    endtask

    task automatic expect_word(input string name, input logic [9:0] seen, input logic [9:0] expected,
                               input string where);
        if (seen !== expected)
            fail($sformatf("%s: %s is %b, expected %b", where, name, seen, expected));
    endtask

    task automatic check_half(input bit high);
        logic       exp_track, exp_az, exp_latch, exp_preset, exp_done;
        logic [9:0] exp_trial;
        bit         sampling, trials;
        string      where;

        if (busy)
            where = $sformatf("conversion %0d cycle %0d %0s half", conversions_begun, cycle, high ? "high" : "low");
        else
            where = $sformatf("%0s %0s half", dut.rst !== 1'b0 ? "reset" : clocked ? "idle" : "released", high ? "high" : "low");

        // reset and the first half cycles after it
        if (dut.rst !== 1'b0 || !clocked) begin
            expect_bit("track", dut.logic_core.track, 1'b0, where);
            expect_bit("az", dut.logic_core.az, 1'b0, where);
            expect_bit("latch", dut.logic_core.latch, 1'b0, where);
            expect_bit("preset", dut.logic_core.preset, 1'b0, where);
            expect_word("trial", dut.logic_core.trial, 10'd0, where);
            expect_word("logic code", dut.logic_core.code, 10'd0, where);
            expect_bit("logic done", dut.logic_core.done, 1'b0, where);
            expect_word("code", code, 10'd0, where);
            expect_bit("done", done, 1'b0, where);
            return;
        end

        // code register
        if (busy && cycle == 15 && high)
            conversions_finished++;
        if (busy && cycle == 14 && high) begin
            conversions_checked++;
            if (code !== expected_code)
                fail($sformatf("%s: code %0d for vin %.6f V, expected %0d", where, code, sampled, expected_code));
            held_code = code;
        end

        sampling   = busy && cycle >= 3 && cycle <= 13;
        trials     = busy && cycle >= 4 && cycle <= 13;
        exp_az     = !sampling;
        exp_track  = high ? !trials : exp_az;
        exp_latch  = !high && trials;
        exp_preset = !busy || cycle >= 14 || cycle == 0;
        exp_trial  = trials ? trial_of(expected_code, 13 - cycle) : sampling ? 10'b10_0000_0000 : 10'd0;
        exp_done   = busy && cycle == 15;

        expect_bit("track", dut.logic_core.track, exp_track, where);
        expect_bit("az", dut.logic_core.az, exp_az, where);
        expect_bit("latch", dut.logic_core.latch, exp_latch, where);
        expect_bit("preset", dut.logic_core.preset, exp_preset, where);
        expect_word("trial", dut.logic_core.trial, exp_trial, where);
        expect_word("logic code", dut.logic_core.code, held_code, where);
        expect_bit("logic done", dut.logic_core.done, exp_done, where);
        expect_word("code", code, held_code, where);
        expect_bit("done", done, exp_done, where);
    endtask

    always @(clk) begin
        #(PROBE);
        if (armed)
            check_half(clk);
    end

    // UNKNOWN OUTPUTS
    task automatic count_unknown_bit(input string name, input logic value);
        if (value === 1'bx || value === 1'bz) begin
            unknown_outputs++;
            $display("UNKNOWN %0.1f ns: %s is %b", $realtime, name, value);
        end
    endtask

    // Reduction XOR instead of $isunknown, which misreads concatenations in this Icarus.
    task automatic count_unknown_word(input string name, input logic [9:0] value);
        if ((^value) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN %0.1f ns: %s is %b", $realtime, name, value);
        end
    endtask

    always @(clk) begin
        #(1);
        if (dut.rst === 1'b0) begin
            count_unknown_bit("track", dut.logic_core.track);
            count_unknown_bit("az", dut.logic_core.az);
            count_unknown_bit("latch", dut.logic_core.latch);
            count_unknown_bit("preset", dut.logic_core.preset);
            count_unknown_word("trial", dut.logic_core.trial);
            count_unknown_word("logic code", dut.logic_core.code);
            count_unknown_bit("logic done", dut.logic_core.done);
            count_unknown_word("code", code);
            count_unknown_bit("done", done);
        end
    end

    // STIMULUS
    // Every step is timed by counting clock edges from the datasheet's sequence, so a faulty logic
    // cannot stall the testbench. start and pd change between the edges, vin at rising edges.
    int planned = 0;   // conversions the stimulus asks for
    int seed = 20250611;

    task automatic expect_done_pulses(input string where, input int pulses_before, input int count);
        #(1);
        if (done_pulses - pulses_before != count)
            fail($sformatf("%s: %0d done pulses, expected %0d", where, done_pulses - pulses_before, count));
        planned += count;
    endtask

    real levels [$];   // of the next back-to-back run

    // Converts the levels back to back with start held high, from the rising edge after the call.
    task automatic back_to_back(input string where);
        int pulses_before = done_pulses;
        int count = levels.size();

        @(posedge clk);
        vin = levels[0];
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        for (int i = 0; i < count; i++) begin
            repeat (15) @(posedge clk);
            if (i + 1 < count) begin
                vin = levels[i + 1];
            end else begin
                @(negedge clk);
                start = 1'b0;
            end
            @(posedge clk);
        end
        repeat (2) @(posedge clk);
        expect_done_pulses(where, pulses_before, count);
    endtask

    // One conversion from a start pulse that spans a single rising edge, vin set one cycle ahead.
    task automatic single(input string where, input real level, input int idle_cycles);
        int pulses_before = done_pulses;

        @(posedge clk);
        vin = level;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (15 + idle_cycles) @(posedge clk);
        expect_done_pulses(where, pulses_before, 1);
    endtask

    // Raises pd at the given delay after a falling edge of clk.
    task automatic power_down(input real delay);
        @(negedge clk);
        #(delay) pd = 1'b1;
    endtask

    // Releases pd so that rst falls at the given delay after a rising edge of clk.
    task automatic release_power_down(input real delay);
        real since_edge;
        @(posedge clk);
        since_edge = dut.RESET_DELAY - delay;
        while (since_edge > 0.0)
            since_edge -= PERIOD;
        #(-since_edge) pd = 1'b0;
        #(dut.RESET_DELAY + 1.0);
        if (dut.rst !== 1'b0)
            fail("rst still high after the header delay");
    endtask

    function automatic real random_level();
        int target = $urandom(seed) % 1024;
        int fraction = $urandom(seed) % 801;
        return level_of(target, (fraction - 400) / 1000.0);
    endfunction

    // Runs the conversion begun at the last rising edge with start high only at the edges that end
    // the given cycles, and sets vin to the next level as done rises.
    task automatic run_conversion(input real next_level, input int first, input int second);
        for (int cycle_now = 0; cycle_now < 16; cycle_now++) begin
            @(negedge clk);
            start = cycle_now == first || cycle_now == second;
            @(posedge clk);
            if (cycle_now == 14)
                vin = next_level;
        end
    endtask

    int pulses_before;

    initial begin
        #1;

        // power-up, then start raised after release
        vin = level_of(0, 0.0);
        repeat (6) @(posedge clk);
        release_power_down(30.0);
        repeat (3) @(posedge clk);
        single("first conversion after power-up", level_of(700, 0.0), 4);

        // ramp over every code centre
        levels = {};
        for (int target = 0; target < 1024; target++)
            levels.push_back(level_of(target, 0.0));
        back_to_back("ramp");

        // seeded random levels, inside 0.4 LSB of a centre
        levels = {};
        for (int i = 0; i < RANDOM_LEVELS; i++)
            levels.push_back(random_level());
        back_to_back("random back-to-back");
        for (int i = 0; i < SINGLE_CONVERSIONS; i++)
            single($sformatf("random single %0d", i), random_level(), $urandom(seed) % 4);

        // start high within a conversion
        pulses_before = done_pulses;
        @(posedge clk);
        vin = level_of(345, 0.0);
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        run_conversion(level_of(346, 0.0), 1, 6);
        @(posedge clk);
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        run_conversion(vin, 13, 14);
        repeat (3) @(posedge clk);
        expect_done_pulses("start within a conversion", pulses_before, 2);

        // a start pulse at the end of cycle 15 alone
        pulses_before = done_pulses;
        @(posedge clk);
        vin = level_of(100, 0.0);
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        run_conversion(level_of(901, 0.0), 15, -1);
        run_conversion(vin, -1, -1);
        repeat (3) @(posedge clk);
        expect_done_pulses("start pulse at the end of cycle 15", pulses_before, 2);

        // pd in the trials with start low, then a conversion
        single("before power-down in the trials", level_of(512, 0.0), 1);
        pulses_before = done_pulses;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (6) @(posedge clk);
        power_down(25.0);
        repeat (8) @(posedge clk);
        release_power_down(40.0);
        repeat (2) @(posedge clk);
        expect_done_pulses("power-down in the trials", pulses_before, 0);
        single("after power-down in the trials", level_of(511, 0.0), 3);

        // pd in the sample cycle with start held high, released with start still high
        pulses_before = done_pulses;
        @(posedge clk);
        vin = level_of(1023, 0.0);
        @(negedge clk);
        start = 1'b1;
        repeat (4) @(posedge clk);
        power_down(10.0);
        repeat (5) @(posedge clk);
        vin = level_of(3, 0.0);
        release_power_down(15.0);
        repeat (16) @(posedge clk);
        vin = level_of(640, 0.0);
        @(posedge clk);
        @(negedge clk);
        start = 1'b0;
        repeat (17) @(posedge clk);
        expect_done_pulses("start high through power-down", pulses_before, 2);

        // pd while done is high, released with start high and rst just ahead of an edge
        pulses_before = done_pulses;
        @(posedge clk);
        vin = level_of(255, 0.0);
        @(negedge clk);
        start = 1'b1;
        repeat (16) @(posedge clk);
        power_down(40.0);
        repeat (4) @(posedge clk);
        vin = level_of(256, 0.0);
        release_power_down(120.0);
        repeat (15) @(posedge clk);
        @(negedge clk);
        start = 1'b0;
        repeat (4) @(posedge clk);
        expect_done_pulses("power-down while done is high", pulses_before, 2);

        // pd shorter than the header delay, in the trials
        single("before short power-down", level_of(42, 0.0), 1);
        pulses_before = done_pulses;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (8) @(posedge clk);
        @(negedge clk);
        #(10.0) pd = 1'b1;
        #(40.0) pd = 1'b0;
        repeat (3) @(posedge clk);
        expect_done_pulses("short power-down", pulses_before, 0);
        single("after short power-down", level_of(981, 0.0), 3);

        // summary
        repeat (4) @(posedge clk);
        if (done_pulses != conversions_finished)
            fail($sformatf("%0d done pulses for %0d finished conversions", done_pulses, conversions_finished));
        if (conversions_checked != planned)
            fail($sformatf("%0d conversions checked, %0d planned", conversions_checked, planned));
        $display("conversions = %0d", conversions_checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
