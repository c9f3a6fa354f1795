// Real-number model of the luzdriftsar converter around the conversion logic.
`timescale 1ns/1ps

module luzdriftsar_model #(
    parameter real R_SOURCE    = 2000.0,  // read buffer of the analog memory
    parameter real R_SWITCH    = 250.0,   // bottom-plate transmission gates of the main array, estimate
    parameter real AZ_LEVEL    = 0.82,    // auto-zero level of top and cref; it drops out of every decision
    parameter real RESET_DELAY = 100.0    // header: pd fall to rst fall, 74 to 93 ns over the corners
) (
    input  wire       clk,
    input  wire       pd,
    input  wire       start,
    input  real       vin,      // source voltage ahead of R_SOURCE
    output wire [9:0] code,
    output wire       done
);

    // NODES
    // top and sub float in the trials and keep their charges. The rest are driven. The substrate
    // under the array is tied to vss, as it is when the extracted array is simulated.
    localparam int TOP = 0, SUB = 1;
    localparam int B7 = 2, B0 = 9, S1 = 10, S0 = 11, ST = 12, VSS = 13, SUBSTRATE = 14;
    localparam int NODES = 15;

    real capacitance [0:NODES-1][0:NODES-1];   // between two nodes, every unit and wire added in
    int  unit_count = 0;
    real node_total [0:NODES-1];                // all capacitance on a node
    real top_coupling [0:NODES-1];              // rows of top and sub
    real sub_coupling [0:NODES-1];
    real voltage [0:NODES-1];
    real top_charge, sub_charge;
    bit  top_forced, sub_forced;

    real vrefp, vrefn, supply;
    real offset, noise;
    real tau;                 // bottom plates of the main array tracking vin
    bit  noise_on = 1'b1;
    int  seed = 1;
    real plate_sample;        // main bottom plates while they track
    real tracked_at;          // time of the last tracking step
    real vin_held;            // vin since then, so that tracking integrates a piecewise-constant input
    bit  ready = 1'b0;        // parameters read

    // LOGIC
    logic      rst;
    wire       track, az, latch;
    wire [9:0] trial, logic_code;
    wire       logic_done;
    reg        decision = 1'b0;

    // RESET
    // The header holds rst while pd is high and for RESET_DELAY after its last fall, as the logic
    // rail comes up. Power-on counts as a release, so the logic starts from a reset edge.
    int releases = 0;
    int matured = 0;

    task automatic release_reset();
        releases++;
        matured <= #(RESET_DELAY) releases;
    endtask

    initial begin
        rst = 1'b0;
        #0 rst = 1'b1;
        if (pd === 1'b0)
            release_reset();
    end

    always @(pd)
        if (pd === 1'b0)
            release_reset();
        else
            rst = 1'b1;

    always @(matured)
        if (matured == releases && pd === 1'b0)
            rst = 1'b0;

    sar_ctrl logic_core (
        .clk      (clk),
        .rst      (rst),
        .start    (start),
        .decision (decision),
        .track    (track),
        .az       (az),
        .latch    (latch),
        .trial    (trial),
        .code     (logic_code),
        .done     (logic_done)
    );

    // vdd-domain pull-downs of the header while pd is high
    assign code = pd ? 10'd0 : logic_code;
    assign done = pd ? 1'b0 : logic_done;

    // PARAMETER FILE
    string node_names [0:NODES-1] = '{"top", "sub", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0",
                                       "s1", "s0", "st", "vss", "substrate"};

    function automatic int node_index(input string name);
        for (int i = 0; i < NODES; i++)
            if (name == node_names[i])
                return i;
        return -1;
    endfunction

    task automatic read_parameters(input string path);
        int         file, fields, first, second, line_number;
        string      line, key, name1, name2, rest;
        real        value;
        bit         seen_vrefp, seen_vrefn, seen_vdd, seen_offset, seen_noise;

        for (int i = 0; i < NODES; i++)
            for (int j = 0; j < NODES; j++)
                capacitance[i][j] = 0.0;
        seen_vrefp = 0;
        seen_vrefn = 0;
        seen_vdd = 0;
        seen_offset = 0;
        seen_noise = 0;
        line_number = 0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "luzdriftsar_model: cannot open parameter file %s", path);
        while ($fgets(line, file) > 0) begin
            line_number++;
            fields = $sscanf(line, "%s", key);
            if (fields < 1 || key.substr(0, 0) == "#")
                continue;
            // anything after the number must be a comment, so that 0.2mV is no number
            rest = "#";
            if (key == "unit" || key == "wire") begin
                fields = $sscanf(line, "%s %s %s %g %s", key, name1, name2, value, rest);
                first = node_index(name1);
                second = node_index(name2);
                if (fields < 4 || rest.substr(0, 0) != "#" || first < 0 || second < 0 || first == second || !(value > 0.0 && value < 1e-9))
                    $fatal(1, "luzdriftsar_model: %s line %0d is not 'KIND NODE NODE FARAD': %s", path, line_number, line);
                capacitance[first][second] += value;
                capacitance[second][first] += value;
                if (key == "unit")
                    unit_count++;
            end else begin
                fields = $sscanf(line, "%s %g %s", key, value, rest);
                if (key == "corner")
                    continue;
                if (fields < 2 || rest.substr(0, 0) != "#" || value != value)
                    $fatal(1, "luzdriftsar_model: %s line %0d is not 'NAME NUMBER': %s", path, line_number, line);
                if (key == "vrefp") begin
                    vrefp = value;
                    seen_vrefp = 1;
                end else if (key == "vrefn") begin
                    vrefn = value;
                    seen_vrefn = 1;
                end else if (key == "vdd") begin
                    supply = value;
                    seen_vdd = 1;
                end else if (key == "offset") begin
                    offset = value;
                    seen_offset = 1;
                end else if (key == "noise") begin
                    noise = value;
                    seen_noise = 1;
                end else if (key != "temperature") begin
                    $fatal(1, "luzdriftsar_model: %s line %0d has an unknown name: %s", path, line_number, line);
                end
            end
        end
        $fclose(file);

        if (!(seen_vrefp && seen_vrefn && seen_vdd && seen_offset && seen_noise))
            $fatal(1, "luzdriftsar_model: %s lacks one of vrefp, vrefn, vdd, offset, noise", path);
        if (!(vrefp > vrefn && supply > vrefp) || noise < 0.0)
            $fatal(1, "luzdriftsar_model: %s gives vdd %g, vrefp %g, vrefn %g, noise %g", path, supply, vrefp, vrefn, noise);
        for (int bit_node = B7; bit_node <= B0; bit_node++)
            if (capacitance[TOP][bit_node] <= 0.0)
                $fatal(1, "luzdriftsar_model: %s gives no capacitance from top to bit %0d", path, B0 - bit_node);
        for (int bit_node = S1; bit_node <= ST; bit_node++)
            if (capacitance[SUB][bit_node] <= 0.0)
                $fatal(1, "luzdriftsar_model: %s gives no capacitance from sub to a sub-DAC plate", path);
        if (capacitance[TOP][SUB] <= 0.0)
            $fatal(1, "luzdriftsar_model: %s gives no terminating unit between sub and top", path);
    endtask

    // CHARGE BALANCE
    // A floating node keeps sum_j C_ij (V_i - V_j) = Q_i. A forced node takes its voltage, and its
    // charge is taken again at every step, so that it holds the value at the moment of release.
    real top_driven, sub_driven;   // sum_j C_ij V_j over the driven nodes B7 to SUBSTRATE
    real series, determinant;

    // The sum is written out, because Icarus takes twice as long over a loop
    `define DRIVEN_SUM(row) (row[2] * voltage[2] + row[3] * voltage[3] + row[4] * voltage[4] + row[5] * voltage[5] \
        + row[6] * voltage[6] + row[7] * voltage[7] + row[8] * voltage[8] + row[9] * voltage[9] + row[10] * voltage[10] \
        + row[11] * voltage[11] + row[12] * voltage[12] + row[13] * voltage[13] + row[14] * voltage[14])

    task solve_charges();
        top_driven = `DRIVEN_SUM(top_coupling);
        sub_driven = `DRIVEN_SUM(sub_coupling);
        series = capacitance[TOP][SUB];

        if (!top_forced && !sub_forced) begin
            determinant = node_total[TOP] * node_total[SUB] - series * series;
            voltage[TOP] = ((top_charge + top_driven) * node_total[SUB] + series * (sub_charge + sub_driven)) / determinant;
            voltage[SUB] = ((sub_charge + sub_driven) * node_total[TOP] + series * (top_charge + top_driven)) / determinant;
        end else if (!top_forced) begin
            voltage[TOP] = (top_charge + top_driven + series * voltage[SUB]) / node_total[TOP];
        end else if (!sub_forced) begin
            voltage[SUB] = (sub_charge + sub_driven + series * voltage[TOP]) / node_total[SUB];
        end

        if (top_forced)
            top_charge = node_total[TOP] * voltage[TOP] - series * voltage[SUB] - top_driven;
        if (sub_forced)
            sub_charge = node_total[SUB] * voltage[SUB] - series * voltage[TOP] - sub_driven;
    endtask

    // SWITCHES
    // The main bottom plates follow vin through R_SOURCE and their gates in track, and sit on a
    // reference by their trial bit otherwise. The sub-DAC plates and sub rest on vrefn in track.
    // rst clamps every plate, top and sub to vrefn. The switches take the logic's outputs as they
    // were at the last step, so that each step first settles the old state up to now.
    bit       switch_track, switch_az, switch_rst;
    bit [9:0] switch_trial;

    task follow_vin();
        if (switch_track && !switch_rst)
            plate_sample += (vin_held - plate_sample) * (1.0 - $exp(-($realtime - tracked_at) * 1e-9 / tau));
        tracked_at = $realtime;
    endtask

    int bit_node;

    task apply_switches();
        for (bit_node = B7; bit_node <= B0; bit_node++)
            if (switch_rst)
                voltage[bit_node] = vrefn;
            else if (switch_track)
                voltage[bit_node] = plate_sample;
            else
                voltage[bit_node] = switch_trial[9 - (bit_node - B7)] ? vrefp : vrefn;
        voltage[S1] = (switch_track || switch_rst || !switch_trial[1]) ? vrefn : vrefp;
        voltage[S0] = (switch_track || switch_rst || !switch_trial[0]) ? vrefn : vrefp;
        voltage[ST] = vrefn;
        voltage[VSS] = 0.0;
        voltage[SUBSTRATE] = 0.0;

        top_forced = switch_az || switch_rst;
        sub_forced = switch_track || switch_rst;
        if (top_forced)
            voltage[TOP] = switch_rst ? vrefn : AZ_LEVEL;
        if (sub_forced)
            voltage[SUB] = vrefn;

        solve_charges();
    endtask

    task update();
        if (!ready)
            return;
        // plates that tracked up to now move the charges of the forced nodes
        follow_vin();
        if (switch_track)
            apply_switches();

        // unknown logic outputs, as before the first reset, leave the switches where they are
        if (^{track, az, rst, trial} !== 1'bx) begin
            switch_track = track;
            switch_az = az;
            switch_rst = rst;
            switch_trial = trial;
            apply_switches();
        end
    endtask

    // COMPARATOR
    // The latch decides on top against the auto-zero level held on cref, with the stored offset
    // and a fresh noise sample at every decision. Its output holds through the precharge.
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    always @(posedge latch) begin
        decision <= (voltage[TOP] - AZ_LEVEL) < offset + (noise_on ? noise * gaussian() : 0.0);
    end

    always @(track or az or trial or rst)
        update();

    always @(vin) begin
        if (ready)
            follow_vin();
        vin_held = vin;
    end

    // START
    string path;
    real   main_total;

    initial begin
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "luzdriftsar_model: no +parameters=FILE");
        read_parameters(path);
        if ($test$plusargs("noise_off"))
            noise_on = 1'b0;
        void'($value$plusargs("seed=%d", seed));

        for (int i = 0; i < NODES; i++) begin
            node_total[i] = 0.0;
            for (int j = 0; j < NODES; j++)
                if (j != i)
                    node_total[i] += capacitance[i][j];
        end
        for (int j = 0; j < NODES; j++) begin
            top_coupling[j] = capacitance[TOP][j];
            sub_coupling[j] = capacitance[SUB][j];
        end
        main_total = 0.0;
        for (int bit_node = B7; bit_node <= B0; bit_node++)
            main_total += capacitance[TOP][bit_node];
        tau = (R_SOURCE + R_SWITCH) * main_total;

        for (int i = 0; i < NODES; i++)
            voltage[i] = 0.0;
        top_charge = 0.0;
        sub_charge = 0.0;
        plate_sample = vrefn;
        vin_held = vin;
        tracked_at = $realtime;
        switch_track = 1'b0;
        switch_az = 1'b0;
        switch_rst = 1'b1;
        switch_trial = 10'd0;
        ready = 1'b1;
        update();
        $display("luzdriftsar_model: %0d units, offset %g V, noise %g V rms%0s", unit_count, offset, noise,
                 noise_on ? "" : " (off)");
    end

`undef DRIVEN_SUM

endmodule
