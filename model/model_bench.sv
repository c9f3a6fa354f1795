// Drives the converter model with held levels or a sine, and writes one code a conversion.
`timescale 1ns/1ps

module model_bench;

    localparam real PERIOD     = 125.0;   // 8 MHz
    localparam real RELEASE    = 100.0;   // pd falls
    localparam real START      = 3000.0;  // start rises, so cycle 0 of the first conversion begins at 3062.5 ns
    localparam real SINE_STEP  = PERIOD / 4.0;    // on the clock's grid, so every sample sees the same steps

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic start = 1'b0;
    real  vin;
    wire  [9:0] code;
    wire  done;

    luzdriftsar_model dut (
        .clk   (clk),
        .pd    (pd),
        .start (start),
        .vin   (vin),
        .code  (code),
        .done  (done)
    );

    // rising edges at 62.5 ns + n * 125 ns
    initial
        forever #(PERIOD / 2.0) clk = ~clk;

    // STIMULUS
    string levels_path, codes_path, residues_path;
    real   levels [$];
    int    count;
    bit    sine;
    real   middle, amplitude, frequency;
    real   sampled;       // vin as az falls, the sampling instant
    int    codes_file;
    int    residues_file = 0;   // top against the auto-zero level at the last decision, if asked for

    task automatic read_levels(input string path);
        int    file, fields, line_number;
        string line;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_bench: cannot open level file %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (line.substr(0, 0) == "#" || line == "\n")
                continue;
            fields = $sscanf(line, "%g", value);
            if (fields != 1 || value != value)
                $fatal(1, "model_bench: %s line %0d is not a level: %s", path, line_number, line);
            levels.push_back(value);
        end
        $fclose(file);
        if (levels.size() == 0)
            $fatal(1, "model_bench: %s holds no level", path);
    endtask

    function automatic real sine_at(input real time_ns);
        return middle + amplitude * $sin(2.0 * 3.14159265358979 * frequency * time_ns * 1e-9);
    endfunction

    always @(negedge dut.az)
        if (!dut.rst)
            sampled = vin;

    initial begin
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_bench: no +codes=FILE");
        sine = $value$plusargs("amplitude=%g", amplitude);
        if (sine) begin
            if (!($value$plusargs("middle=%g", middle) && $value$plusargs("frequency=%g", frequency)
                  && $value$plusargs("count=%d", count)))
                $fatal(1, "model_bench: a sine needs +middle, +amplitude, +frequency and +count");
            vin = sine_at(0.0);
        end else begin
            if (!$value$plusargs("levels=%s", levels_path))
                $fatal(1, "model_bench: give +levels=FILE or a sine");
            read_levels(levels_path);
            count = levels.size();
            vin = levels[0];
        end

        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "model_bench: cannot write %s", codes_path);
        $fdisplay(codes_file, "# count %0d", count);
        if ($value$plusargs("residues=%s", residues_path)) begin
            residues_file = $fopen(residues_path, "w");
            if (residues_file == 0)
                $fatal(1, "model_bench: cannot write %s", residues_path);
            $fdisplay(residues_file, "# count %0d", count);
        end

        #(RELEASE) pd = 1'b0;
        #(START - RELEASE) start = 1'b1;
    end

    initial begin
        #1;
        if (sine)
            forever #(SINE_STEP) vin = sine_at($realtime);
    end

    int converted = 0;

    // Held levels change as done rises ahead of the next conversion, as the transistor benches do.
    // posedge also fires on a change to or from unknown, so done must be a known high.
    always @(posedge done)
        if (done === 1'b1) begin
            #1;
            $fdisplay(codes_file, "%.9f %0d", sampled, code);
            if (residues_file != 0)
                $fdisplay(residues_file, "%.9e", dut.residue);
            converted++;
            if (converted == count) begin
                $fclose(codes_file);
                if (residues_file != 0)
                    $fclose(residues_file);
                $display("conversions = %0d", converted);
                $finish;
            end
            if (!sine)
                vin = levels[converted];
        end

endmodule
