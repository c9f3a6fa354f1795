// Real-number model of the luzdriftsar converter around the conversion logic.
`timescale 1ns/1ps

module luzdriftsar_model #(
    parameter real R_SOURCE    = 2000.0,  // read buffer of the analog memory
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
    real gate_level [$];      // vin of each row of the gate table
    real gate_ohms [$];       // eight a row, b7 first
    bit  noise_on = 1'b1;
    int  seed = 1;
    real plate [0:7];         // main bottom plates, b7 first, while they track
    real plate_load [0:7];    // each plate's capacitance to all but the other main plates
    real plate_tau [0:7];     // each plate's time constant at vin_held
    real tau_level;           // vin at which plate_tau was taken
    bit  tau_valid = 1'b0;
    real advanced_at;         // time of the last integration step
    real vin_held;            // vin since then, so that tracking integrates a piecewise-constant input
    real step_vin [$];        // step of vin since the last sample, rising, V
    real step_drop [$];       // main plates against vin at the sampling edge, V
    real step_residue [$];    // top against AZ_LEVEL at the sampling edge, V
    real last_sample;         // vin at the last sampling edge
    bit  sampled = 1'b0;      // a sample taken since rst
    real residue;             // top against AZ_LEVEL at the last decision
    bit  ready = 1'b0;        // parameters read

    // LOGIC
    logic      rst;
    wire       track, az, latch, preset;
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
        .preset   (preset),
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
        real        value, r7, r6, r5, r4, r3, r2, r1, r0, drop, shift;
        bit         seen_vrefp, seen_vrefn, seen_vdd, seen_offset, seen_noise;

        for (int i = 0; i < NODES; i++)
            for (int j = 0; j < NODES; j++)
                capacitance[i][j] = 0.0;
        seen_vrefp = 0;
        seen_vrefn = 0;
        seen_vdd = 0;
        seen_offset = 0;
        seen_noise = 0;
        gate_level.delete();
        gate_ohms.delete();
        step_vin.delete();
        step_drop.delete();
        step_residue.delete();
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
            end else if (key == "gate") begin
                fields = $sscanf(line, "%s %g %g %g %g %g %g %g %g %g %s", key, value, r7, r6, r5, r4, r3, r2, r1, r0, rest);
                if (fields < 10 || rest.substr(0, 0) != "#" || !(value > -10.0 && value < 10.0)
                    || (gate_level.size() > 0 && !(value > gate_level[gate_level.size() - 1])))
                    $fatal(1, "luzdriftsar_model: %s line %0d is not 'gate VIN R7 R6 R5 R4 R3 R2 R1 R0' with vin rising: %s",
                           path, line_number, line);
                gate_level.push_back(value);
                for (int i = 0; i < 8; i++) begin
                    case (i)
                        0: value = r7;
                        1: value = r6;
                        2: value = r5;
                        3: value = r4;
                        4: value = r3;
                        5: value = r2;
                        6: value = r1;
                        default: value = r0;
                    endcase
                    if (!(value > 0.0 && value < 1e12))
                        $fatal(1, "luzdriftsar_model: %s line %0d gives a gate resistance of %g Ohm: %s", path, line_number, value, line);
                    gate_ohms.push_back(value);
                end
            end else if (key == "step") begin
                fields = $sscanf(line, "%s %g %g %g %s", key, value, drop, shift, rest);
                if (fields < 4 || rest.substr(0, 0) != "#" || !(value > -2.0 && value < 2.0)
                    || !(drop > -0.1 && drop < 0.1) || !(shift > -0.1 && shift < 0.1)
                    || (step_vin.size() > 0 && !(value > step_vin[step_vin.size() - 1])))
                    $fatal(1, "luzdriftsar_model: %s line %0d is not 'step STEP DROP RESIDUE' with the step rising: %s",
                           path, line_number, line);
                step_vin.push_back(value);
                step_drop.push_back(drop);
                step_residue.push_back(shift);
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
        if (gate_level.size() < 2)
            $fatal(1, "luzdriftsar_model: %s gives %0d gate rows, at least two are needed", path, gate_level.size());
        if (step_vin.size() < 2)
            $fatal(1, "luzdriftsar_model: %s gives %0d step rows, at least two are needed", path, step_vin.size());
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
    `define MAIN_SUM(row) (row[2] * voltage[2] + row[3] * voltage[3] + row[4] * voltage[4] + row[5] * voltage[5] \
        + row[6] * voltage[6] + row[7] * voltage[7] + row[8] * voltage[8] + row[9] * voltage[9])
    `define OTHER_SUM(row) (row[10] * voltage[10] + row[11] * voltage[11] + row[12] * voltage[12] + row[13] * voltage[13] \
        + row[14] * voltage[14])
    `define DRIVEN_SUM(row) (`MAIN_SUM(row) + `OTHER_SUM(row))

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
    // The main bottom plates follow vin in track and sit on a reference by their trial bit
    // otherwise. The sub-DAC plates and sub rest on vrefn in track, and the auto-zero loop holds top
    // on AZ_LEVEL. rst clamps every plate, top and sub to vrefn. The switches take the logic's
    // outputs as they were at the last step, so that each step first settles the old state up to now.
    bit       switch_track, switch_az, switch_rst;
    bit [9:0] switch_trial;

    // GATE TABLE
    // Each plate's time constant is the Elmore delay of the RC tree behind it: R_SOURCE charges
    // every main plate, and the plate's own gate charges that plate alone. It is taken at every row
    // of the switches deck's table and interpolated at the held vin. The row is found by walking
    // from the last one, because vin moves little between two steps.
    localparam int ROWS = 1024;
    real row_level [0:ROWS-1];
    real row_tau [0:8*ROWS-1];   // eight a row, b7 first
    int  rows, row = 0;
    real source_load;            // all main plates together
    real share;

    // written out for each plate, as the driven sums are
    `define TAKE_PLATE(i) \
        plate_tau[i] = row_tau[8 * row + i] + share * (row_tau[8 * row + 8 + i] - row_tau[8 * row + i]);

    task take_plate_constants();
        if (!(vin_held >= row_level[0] && vin_held <= row_level[rows - 1]))
            $fatal(1, "luzdriftsar_model: vin %g V lies outside the gate table, %g V to %g V", vin_held, row_level[0],
                   row_level[rows - 1]);
        while (row > 0 && vin_held < row_level[row])
            row--;
        while (row < rows - 2 && vin_held > row_level[row + 1])
            row++;
        share = (vin_held - row_level[row]) / (row_level[row + 1] - row_level[row]);
        `TAKE_PLATE(0) `TAKE_PLATE(1) `TAKE_PLATE(2) `TAKE_PLATE(3)
        `TAKE_PLATE(4) `TAKE_PLATE(5) `TAKE_PLATE(6) `TAKE_PLATE(7)
        tau_level = vin_held;
        tau_valid = 1'b1;
    endtask

    // TRACK PHASE
    // Each tracking plate relaxes towards the held vin, D_j exp(-t / tau_j) away from it, while
    // top's charge follows the plates in auto-zero.
    real step_seconds, plate_decay, distance;

    `define TRACK_PLATE(i) \
        distance = plate[i] - vin_held; \
        plate_decay = $exp(-step_seconds / plate_tau[i]); \
        plate[i] = vin_held + distance * plate_decay; \
        voltage[B7 + i] = plate[i];

    task advance();
        step_seconds = ($realtime - advanced_at) * 1e-9;
        advanced_at = $realtime;
        if (step_seconds <= 0.0 || switch_rst || !switch_track)
            return;
        if (!(tau_valid && tau_level == vin_held))
            take_plate_constants();

        `TRACK_PLATE(0) `TRACK_PLATE(1) `TRACK_PLATE(2) `TRACK_PLATE(3)
        `TRACK_PLATE(4) `TRACK_PLATE(5) `TRACK_PLATE(6) `TRACK_PLATE(7)
        solve_charges();
    endtask

    // SAMPLING EDGE
    // The model's loop holds top exactly, so what the transistors leave 500 ns after a step of vin
    // is taken from the sampled-error deck at this corner, tabulated against the step. The common
    // mode of top and cref is still settling then and draws current through the array from the
    // source, so the main plates sit a drop away from vin, and top - cref sits a residue away from
    // its settled value. Both go into the charge that top keeps when az falls,
    //   Q_top = C_top (AZ_LEVEL + residue) - sum_j C_j (V_j + drop) - sum_k C_k V_k
    // over the main plates j and the other nodes k, which is the charge of auto-zero plus
    // C_top residue - C_main drop. The step is vin now less vin at the last sample, taken as if it
    // had come 500 ns before the edge also when vin moves between samples, and the first sample
    // after rst counts as settled.
    real top_main;   // top's coupling to all main plates
    real sample_step, sample_share, sample_drop, sample_residue;
    int  step_row;

    task take_sample();
        sample_step = sampled ? vin_held - last_sample : 0.0;
        if (!(sample_step >= step_vin[0] && sample_step <= step_vin[step_vin.size() - 1]))
            $fatal(1, "luzdriftsar_model: a step of vin of %g V lies outside the step table, %g V to %g V", sample_step,
                   step_vin[0], step_vin[step_vin.size() - 1]);
        step_row = 0;
        while (step_row < step_vin.size() - 2 && sample_step > step_vin[step_row + 1])
            step_row++;
        sample_share = (sample_step - step_vin[step_row]) / (step_vin[step_row + 1] - step_vin[step_row]);
        sample_drop = step_drop[step_row] + sample_share * (step_drop[step_row + 1] - step_drop[step_row]);
        sample_residue = step_residue[step_row] + sample_share * (step_residue[step_row + 1] - step_residue[step_row]);

        top_charge += node_total[TOP] * sample_residue - top_main * sample_drop;
        last_sample = vin_held;
        sampled = 1'b1;
    endtask

    task apply_switches();
        for (int i = 0; i < 8; i++) begin
            if (switch_rst)
                plate[i] = vrefn;
            else if (!switch_track)
                plate[i] = switch_trial[9 - i] ? vrefp : vrefn;
            voltage[B7 + i] = plate[i];
        end
        voltage[S1] = (switch_track || switch_rst || !switch_trial[1]) ? vrefn : vrefp;
        voltage[S0] = (switch_track || switch_rst || !switch_trial[0]) ? vrefn : vrefp;
        voltage[ST] = vrefn;
        voltage[VSS] = 0.0;
        voltage[SUBSTRATE] = 0.0;

        top_forced = switch_rst || switch_az;
        sub_forced = switch_track || switch_rst;
        if (top_forced)
            voltage[TOP] = switch_rst ? vrefn : AZ_LEVEL;
        if (switch_rst)
            sampled = 1'b0;
        if (sub_forced)
            voltage[SUB] = vrefn;

        solve_charges();
    endtask

    task update();
        if (!ready)
            return;
        advance();

        // unknown logic outputs, as before the first reset, leave the switches where they are
        if (^{track, az, rst, trial} !== 1'bx) begin
            if (switch_az && !az && !switch_rst)
                take_sample();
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
        residue = voltage[TOP] - AZ_LEVEL;
        decision <= residue < offset + (noise_on ? noise * gaussian() : 0.0);
    end

    always @(track or az or trial or rst)
        update();

    always @(vin) begin
        if (ready)
            advance();
        vin_held = vin;
    end

    // START
    string path;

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
        // coupling between two main plates carries no current while both follow vin
        source_load = 0.0;
        for (int i = 0; i < 8; i++) begin
            plate_load[i] = node_total[B7 + i];
            for (int other = B7; other <= B0; other++)
                plate_load[i] -= capacitance[B7 + i][other];
            source_load += plate_load[i];
        end
        top_main = 0.0;
        for (int i = B7; i <= B0; i++)
            top_main += top_coupling[i];
        rows = gate_level.size();
        if (rows > ROWS)
            $fatal(1, "luzdriftsar_model: %s has %0d gate rows, at most %0d are read", path, rows, ROWS);
        for (int r = 0; r < rows; r++) begin
            row_level[r] = gate_level[r];
            for (int i = 0; i < 8; i++)
                row_tau[8 * r + i] = R_SOURCE * source_load + gate_ohms[8 * r + i] * plate_load[i];
        end

        for (int i = 0; i < NODES; i++)
            voltage[i] = 0.0;
        for (int i = 0; i < 8; i++)
            plate[i] = vrefn;
        top_charge = 0.0;
        sub_charge = 0.0;
        residue = 0.0;
        vin_held = vin;
        advanced_at = $realtime;
        switch_track = 1'b0;
        switch_az = 1'b0;
        switch_rst = 1'b1;
        switch_trial = 10'd0;
        ready = 1'b1;
        update();
        $display("luzdriftsar_model: %0d units, offset %g V, noise %g V rms%0s, %0d gate rows, %0d step rows", unit_count,
                 offset, noise, noise_on ? "" : " (off)", gate_level.size(), step_vin.size());
    end

`undef DRIVEN_SUM
`undef MAIN_SUM
`undef OTHER_SUM
`undef TAKE_PLATE
`undef TRACK_PLATE

endmodule
