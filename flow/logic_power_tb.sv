// Back-to-back conversions of the routed sar_ctrl for switching activity.
`timescale 1ns/1ps

module logic_power_tb;

    localparam real PERIOD = 125.0;       // 8 MHz
    localparam int  WARMUP = 2;           // conversions before the dump starts
    localparam int  MEASURED = 16;        // conversions in the dump

    logic       clk = 1'b0;
    logic       rst;
    logic       start = 1'b0;
    logic       decision = 1'b0;
    logic [9:0] level = 10'd0;
    int         seed = 7331;
    wire        track, az, latch, preset, done;
    wire  [9:0] trial, code;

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

    // Ideal comparator on a new random level each conversion
    always @(posedge latch)
        decision <= (trial <= level);

    always @(posedge done)
        level <= $urandom(seed) % 1024;

    initial begin
        rst = 1'b1;
        #(2.2 * PERIOD);
        rst = 1'b0;
        @(negedge clk);
        start = 1'b1;

        // Dump whole conversions, from one cycle-0 edge to another.
        repeat (WARMUP) @(negedge done);
        repeat (2) @(posedge clk);
        $dumpfile(`VCD_FILE);
        $dumpvars(0, dut);
        repeat (MEASURED) @(negedge done);
        repeat (2) @(posedge clk);
        #(0.001);
        $dumpflush;
        $display("dumped_conversions = %0d", MEASURED);
        $finish;
    end

endmodule
