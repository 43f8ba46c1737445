// jesrange real-number model

`timescale 1ns / 1ps

module jesrange_model (
    input  logic       sleep,
    input  logic       boost,
    input  logic       sb,
    input  logic       sc,
    output logic [7:0] win
);

    localparam int  ROWS = 8;
    localparam int  COLUMNS = 8;
    localparam int  PIXELS = ROWS * COLUMNS;
    localparam real TICK_NS = 100.0;
    localparam real FINE_TICK_NS = 10.0;
    localparam real FINE_WINDOW_NS = 2000.0;
    localparam real TICK_OFFSET_NS = 25.0;
    localparam real SLEEP_STEP_NS = 1000.0;
    localparam real FLOOR_A = 1e-15;
    localparam real REFERENCE_A = 1e-9;

    // Photocurrent of each pixel, index (row - 1) * 8 + (column - 1)
    // The testbench writes this array hierarchically at any time.
    real iph [0:PIXELS-1];

    // Fitted parameters
    real ut, kappa, c_in, amp_pole, gain, t_restart, slice_gm, slice_dead, slice_i0, wta_res, wta_delay;
    real float_rise, float_time, restart_share, restart_time, surge_current, surge_time, surge_decay;
    real leak_rate, slice_knee, t_partial, partial_share, wta_charge;

    // ADAPT options
    real adapt_shift, adapt_share;

    // Receptor state, in volts at vo against the adapted level
    real node [0:PIXELS-1];
    real vo [0:PIXELS-1];
    real adapted [0:PIXELS-1];

    // Light terms kept between steps
    real seen [0:PIXELS-1];
    real light [0:PIXELS-1];
    real decay [0:PIXELS-1];
    real decay_dt;
    logic decay_asleep;

    // Rise of every output since the fall asleep
    real lift;

    // Row currents and winner
    real sml [0:ROWS-1];
    logic [7:0] word, candidate;
    realtime t_last, t_wake, t_candidate, t_rows;
    real lead_charge;
    logic asleep, resetting, adapting;

    // Read one parameter file
    // Every name must be given exactly once, so a file from an older model fails loudly.
    task automatic read_params;
        string path, line, name, text, extra, missing;
        int handle, count, number, hash, index;
        bit [22:0] given;
        real value;
        string names [0:22];

        names = '{"ut", "kappa", "c_in", "amp_pole", "gain", "t_restart",
                  "slice_gm", "slice_dead", "slice_i0", "wta_res", "wta_delay",
                  "float_rise", "float_time", "restart_share", "restart_time",
                  "surge_current", "surge_time", "surge_decay", "leak_rate", "slice_knee",
                  "t_partial", "partial_share", "wta_charge"};
        if (!$value$plusargs("params=%s", path))
            path = "model/params_tt.txt";
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "jesrange_model: cannot open parameter file %s", path);
        $display("jesrange_model: reading %s", path);

        given = '0;
        number = 0;
        while ($fgets(line, handle)) begin
            number++;

            // Drop the comment
            hash = -1;
            for (int i = 0; i < line.len() && hash < 0; i++)
                if (line[i] == "#")
                    hash = i;
            if (hash == 0)
                line = "";
            else if (hash > 0)
                line = line.substr(0, hash - 1);

            // Split the name from its value
            count = $sscanf(line, "%s %s %s", name, text, extra);
            if (count <= 0)
                continue;
            if (count != 2 || $sscanf(text, "%f%s", value, extra) != 1)
                $fatal(1, "jesrange_model: %s line %0d cannot be parsed", path, number);

            index = -1;
            foreach (names[i])
                if (names[i] == name)
                    index = i;
            if (index < 0)
                $fatal(1, "jesrange_model: %s line %0d has the unknown name %s", path, number, name);
            if (given[index])
                $fatal(1, "jesrange_model: %s line %0d gives %s twice", path, number, name);
            given[index] = 1'b1;

            // The float and the leakage drift take either sign. Only the restart delays, the dead zone,
            // the zero-contrast current, the resolution, the restart shares, the surge, the knee and the
            // lead charge may be zero, and a share is at most 1.
            if ((value < 0.0 && index != 11 && index != 18)
                    || (value == 0.0 && index != 5 && index != 7 && index != 8 && index != 9 && index != 11
                        && index != 13 && index != 15 && index != 16 && index != 17 && index != 18
                        && index != 19 && index != 20 && index != 21 && index != 22)
                    || ((index == 13 || index == 21) && value > 1.0))
                $fatal(1, "jesrange_model: %s line %0d: %s = %g is out of range", path, number, name, value);

            case (index)
                0:  ut = value;
                1:  kappa = value;
                2:  c_in = value;
                3:  amp_pole = value;
                4:  gain = value;
                5:  t_restart = value;
                6:  slice_gm = value;
                7:  slice_dead = value;
                8:  slice_i0 = value;
                9:  wta_res = value;
                10: wta_delay = value;
                11: float_rise = value;
                12: float_time = value;
                13: restart_share = value;
                14: restart_time = value;
                15: surge_current = value;
                16: surge_time = value;
                17: surge_decay = value;
                18: leak_rate = value;
                19: slice_knee = value;
                20: t_partial = value;
                21: partial_share = value;
                22: wta_charge = value;
            endcase
        end
        $fclose(handle);

        missing = "";
        foreach (names[i])
            if (!given[i])
                missing = {missing, " ", names[i]};
        if (missing != "")
            $fatal(1, "jesrange_model: %s lacks%s", path, missing);
        if (surge_current > 0.0 && surge_decay == 0.0)
            $fatal(1, "jesrange_model: %s gives a surge without a decay", path);
        if (t_partial > t_restart)
            $fatal(1, "jesrange_model: %s starts the partial share after the restart", path);
    endtask

    // Read the ADAPT options
    task automatic read_options;
        if (!$value$plusargs("adapt_shift=%f", adapt_shift))
            adapt_shift = 0.0;
        if (!$value$plusargs("adapt_share=%f", adapt_share))
            adapt_share = 1.0;
        if (adapt_share < 0.0 || adapt_share > 1.0)
            $fatal(1, "jesrange_model: adapt_share %g is outside 0 to 1", adapt_share);
    endtask

    // Advance every receptor to the present time
    // The input node relaxes towards the light exactly, and the amplifier integrates it, so the
    // loop is s^2 + a s + a b with a = I / (ut c_in). In sleep the amplifier is cut, vo floats up
    // towards float_rise with float_time, and the pd node follows both the light, through the
    // feedback device with C_in U_T / (kappa I), and the float, through C2. The charge that leaks
    // from vf moves the adapted level of every output at leak_rate, awake and asleep.
    // ln and exp cost most of the run time in Icarus, so both are kept until the light or the step changes.
    task advance;
        real dt, current, rate, target, rise;
        logic new_step;
        dt = ($realtime - t_last) * 1e-9;
        t_last = $realtime;
        if (dt <= 0.0 || resetting)
            return;

        // Float every output while asleep
        rise = 0.0;
        if (asleep) begin
            rise = (float_rise - lift) * (1.0 - $exp(-dt / float_time));
            lift += rise;
        end

        new_step = dt != decay_dt || asleep != decay_asleep;
        decay_dt = dt;
        decay_asleep = asleep;
        for (int pixel = 0; pixel < PIXELS; pixel++) begin
            if (new_step || iph[pixel] != seen[pixel]) begin
                seen[pixel] = iph[pixel];
                current = iph[pixel] > FLOOR_A ? iph[pixel] : FLOOR_A;
                light[pixel] = gain * ut * $ln(current / REFERENCE_A);
                rate = asleep ? kappa * current / (ut * c_in) : current / (ut * c_in);
                decay[pixel] = $exp(-rate * dt);
            end
            vo[pixel] += rise;
            adapted[pixel] -= leak_rate * dt;
            target = light[pixel] - adapted[pixel];
            node[pixel] += (1.0 - decay[pixel]) * (target - vo[pixel] - node[pixel]);
            if (!asleep)
                vo[pixel] += amp_pole * dt * node[pixel];
        end
    endtask

    // Leave RESET adapted to the present light
    // Both switches close in RESET, so vf follows vo and the receptor sits at its adapted level.
    task settle;
        real current;
        for (int pixel = 0; pixel < PIXELS; pixel++) begin
            current = iph[pixel] > FLOOR_A ? iph[pixel] : FLOOR_A;
            adapted[pixel] = gain * ut * $ln(current / REFERENCE_A);
            node[pixel] = 0.0;
            vo[pixel] = 0.0;
        end
    endtask

    // Rectify a half-Laplacian past the dead zone
    // A knee above zero rounds the corner as softplus, which the class-AB rectifier's standing
    // current gives, so a contrast just inside the dead zone already passes a little current.
    function automatic real rectified(real laplacian);
        if (slice_knee == 0.0)
            return laplacian > slice_dead ? laplacian - slice_dead : 0.0;
        if (laplacian - slice_dead > 30.0 * slice_knee)
            return laplacian - slice_dead;
        return slice_knee * $ln(1.0 + $exp((laplacian - slice_dead) / slice_knee));
    endfunction

    // Sum the rows and pick the winner
    // No row conducts in sleep or before t_partial has passed since the fall of sleep, while the
    // slice tails and the row ends come back. From t_partial a row passes partial_share of its slice
    // current, as the first rectifier lines return; from t_restart it passes restart_share at once and
    // the rest with restart_time, as the lines that were kicked at wake-up return from their masters.
    // Every row also carries the same decaying surge from surge_time on, as the slice tails come back
    // and the slice outputs settle.
    task update_rows;
        int first, base, left, right;
        real next, laplacian, awake, share, surge;
        logic [7:0] leader;
        logic conducting;

        awake = ($realtime - t_wake) * 1e-9;
        conducting = !asleep && awake >= t_partial && (awake >= t_restart || partial_share > 0.0);
        share = !conducting ? 0.0 : awake < t_restart ? partial_share
              : awake - t_restart > 30.0 * restart_time ? 1.0
              : 1.0 - (1.0 - restart_share) * $exp(-(awake - t_restart) / restart_time);
        surge = asleep || surge_current == 0.0 || awake < surge_time || awake - surge_time > 30.0 * surge_decay ? 0.0
              : surge_current * $exp(-(awake - surge_time) / surge_decay);

        // Sum the slices, edge pixels take their one neighbour twice
        // Every output sits at its adapted level in RESET, so each row carries its zero-contrast current.
        first = 0;
        for (int row = 0; row < ROWS; row++) begin
            sml[row] = surge;
            if (conducting && resetting)
                sml[row] += share * COLUMNS * slice_i0;
            else if (conducting)
                for (int column = 0; column < COLUMNS; column++) begin
                    base = row * COLUMNS;
                    left = column == 0 ? 1 : column - 1;
                    right = column == COLUMNS - 1 ? COLUMNS - 2 : column + 1;
                    laplacian = (vo[base + left] + vo[base + right]) / 2.0 - vo[base + column];
                    if (laplacian < 0.0)
                        laplacian = -laplacian;
                    sml[row] += share * (slice_gm * rectified(laplacian) + slice_i0);
                end
            if (sml[row] > sml[first])
                first = row;
        end

        next = 0.0;
        for (int row = 0; row < ROWS; row++)
            if (row != first && sml[row] > next)
                next = sml[row];
        leader = conducting && sml[first] > (1.0 + wta_res) * next ? 8'(1) << first : '0;

        // Let a new winner word through once it has held for wta_delay and its lead beyond the
        // resolution has brought wta_charge, which discharges the input nodes of the other cells.
        // A word without a winner needs no charge.
        if (leader != candidate) begin
            candidate = leader;
            t_candidate = $realtime;
            lead_charge = 0.0;
        end else if (leader != '0)
            lead_charge += (sml[first] - (1.0 + wta_res) * next) * ($realtime - t_rows) * 1e-9;
        t_rows = $realtime;
        if (($realtime - t_candidate) * 1e-9 >= wta_delay && (candidate == '0 || lead_charge >= wta_charge))
            word = candidate;
    endtask

    // Drop every bit while asleep, as the gated output of the cell does
    assign win = sleep ? '0 : word;

    // Follow the switches
    // Advance under the old mode first, so the state at an edge belongs to the phase before it.
    always @(sleep) begin
        advance();
        asleep = sleep === 1'b1;
        lift = 0.0;
        if (sleep) begin
            candidate = '0;
            word = '0;
        end else begin
            t_wake = $realtime;
        end
        update_rows();
    end

    // Take back a share of the standing error as ADAPT begins
    always @(sb or sc) begin
        advance();
        if (resetting && !(sb === 1'b1 && sc === 1'b1))
            settle();
        if (sb === 1'b1 && sc === 1'b0 && !adapting)
            for (int pixel = 0; pixel < PIXELS; pixel++)
                adapted[pixel] += adapt_share * vo[pixel] - adapt_shift;
        adapting = sb === 1'b1 && sc === 1'b0;
        resetting = sb === 1'b1 && sc === 1'b1;
    end

    // Initialise and step
    // Ticks fall between the 50 ns grid points, at 25 ns plus a whole number of 10 ns steps, so a
    // control edge or a testbench sample on the grid never shares a time step with one. Sleep needs no fine step, because only the pd node moves.
    initial begin
        read_params();
        read_options();
        foreach (iph[pixel]) begin
            iph[pixel] = 0.0;
            node[pixel] = 0.0;
            vo[pixel] = 0.0;
            adapted[pixel] = 0.0;
            seen[pixel] = -1.0;
        end
        decay_dt = -1.0;
        lift = 0.0;
        foreach (sml[row])
            sml[row] = 0.0;
        word = '0;
        candidate = '0;
        t_last = 0;
        t_wake = 0;
        t_candidate = 0;
        asleep = 1'b0;
        resetting = 1'b1;
        adapting = 1'b0;

        #(TICK_OFFSET_NS);
        forever begin
            if (!asleep || $realtime - t_last >= SLEEP_STEP_NS - 1.0) begin
                advance();
                update_rows();
            end
            // Step finely through the first microseconds of WAKE, where the winner forms
            if (!asleep && $realtime - t_wake < FINE_WINDOW_NS)
                #(FINE_TICK_NS);
            else
                #(TICK_NS);
        end
    end

endmodule

// Channel model: the analog model joined to the sequencer
module jesrange_channel_model #(
    parameter int RESET_CYCLES  = 200,
    parameter int BOOST_CYCLES  = 50,
    parameter int SLEEP_CYCLES  = 200,
    parameter int WAKE_CYCLES   = 32,
    parameter int STABLE_CYCLES = 4,
    parameter int ADAPT_CYCLES  = 50,
    parameter int ADAPT_PERIOD  = 1000
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic [7:0] win,
    output logic       sleep,
    output logic       boost,
    output logic       sb,
    output logic       sc,
    output logic [7:0] code,
    output logic       valid,
    output logic       miss
);

    jesrange_model analog (
        .sleep(sleep),
        .boost(boost),
        .sb(sb),
        .sc(sc),
        .win(win)
    );

    jesrange_seq #(
        .RESET_CYCLES(RESET_CYCLES),
        .BOOST_CYCLES(BOOST_CYCLES),
        .SLEEP_CYCLES(SLEEP_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES),
        .STABLE_CYCLES(STABLE_CYCLES),
        .ADAPT_CYCLES(ADAPT_CYCLES),
        .ADAPT_PERIOD(ADAPT_PERIOD)
    ) sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .win(win),
        .sleep(sleep),
        .boost(boost),
        .sb(sb),
        .sc(sc),
        .code(code),
        .valid(valid),
        .miss(miss)
    );

endmodule
