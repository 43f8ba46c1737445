// Sequencer logic test

`timescale 1ns / 1ps

module jesrange_seq_tb;

    localparam int RESET_CYCLES  = 200;
    localparam int BOOST_CYCLES  = 50;
    localparam int SLEEP_CYCLES  = 200;
    localparam int WAKE_CYCLES   = 32;
    localparam int STABLE_CYCLES = 4;
    localparam int ADAPT_CYCLES  = 50;
    localparam int ADAPT_PERIOD  = 1000;
    localparam int PERIOD        = 1000;
    localparam int FRAMES        = 18;

    logic clk = 1'b0;
    logic rst_n;
    logic [7:0] win = '0;
    logic sleep, boost, sb, sc, valid, miss;
    logic [7:0] code;

    int failures = 0;
    int frames_checked = 0;
    int latches_checked = 0;
    int output_errors = 0;
    int overlaps = 0;
    bit reset_over = 1'b0;

    jesrange_seq #(
        .RESET_CYCLES (RESET_CYCLES),
        .BOOST_CYCLES (BOOST_CYCLES),
        .SLEEP_CYCLES (SLEEP_CYCLES),
        .WAKE_CYCLES  (WAKE_CYCLES),
        .STABLE_CYCLES(STABLE_CYCLES),
        .ADAPT_CYCLES (ADAPT_CYCLES),
        .ADAPT_PERIOD (ADAPT_PERIOD)
    ) dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // Assert reset with a nonblocking write, so every process is already waiting for its edge from x
    initial rst_n <= 1'b0;

    task automatic check(input string name, input bit ok);
        if (ok) begin
            $display("pass %s", name);
        end else begin
            $display("FAIL %s", name);
            failures++;
        end
    endtask

    task automatic finish_test;
        check($sformatf("%0d of %0d frames followed", frames_checked, FRAMES), frames_checked == FRAMES);
        check($sformatf("%0d of %0d latches checked", latches_checked, FRAMES), latches_checked == FRAMES);
        check($sformatf("outputs follow the state in every cycle (%0d cycles differ)", output_errors),
              output_errors == 0);
        check($sformatf("sb and sc never high together after RESET (%0d times)", overlaps), overlaps == 0);
        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "sequencer logic test failed");
        $finish;
    endtask

    // Time boost and the end of RESET from the release of rst_n
    initial begin : reset_timing
        int boost_end;
        int reset_end;
        $timeformat(-9, 0, " ns", 0);
        boost_end = 0;
        reset_end = 0;
        $display("logic: RESET %0d, boost %0d, SLEEP %0d, WAKE %0d, ADAPT %0d at least %0d cycles apart",
                 RESET_CYCLES, BOOST_CYCLES, SLEEP_CYCLES, WAKE_CYCLES, ADAPT_CYCLES, ADAPT_PERIOD);
        #100;
        check("sleep low and boost, sb and sc high while rst_n is low",
              sleep === 1'b0 && boost === 1'b1 && sb === 1'b1 && sc === 1'b1);
        #1600 rst_n = 1'b1;
        for (int edges = 1; edges <= RESET_CYCLES + 10; edges++) begin
            @(posedge clk);
            #1;
            if (boost_end == 0 && boost !== 1'b1)
                boost_end = edges;
            if (reset_end == 0 && sb !== 1'b1)
                reset_end = edges;
        end

        // The release takes two edges through its synchroniser before RESET counts
        check($sformatf("boost falls on edge %0d after release (expected %0d)", boost_end, BOOST_CYCLES + 2),
              boost_end == BOOST_CYCLES + 2);
        check($sformatf("sb falls on edge %0d after release (expected %0d)", reset_end, RESET_CYCLES + 2),
              reset_end == RESET_CYCLES + 2);
    end

    // Follow the state register and collect each frame's phases
    string phases = "";
    string current = "";
    int length = 0;
    int frame = -1;
    int cycle = 0;
    int last_adapt = -1;
    bit adapt_due = 1'b0;

    task automatic close_frame;
        string expected;
        if (frame < 0)
            expected = $sformatf("RESET %0d, HOLD 1", RESET_CYCLES + 2);
        else if (adapt_due)
            expected = $sformatf("SLEEP %0d, WAKE %0d, LATCH 1, GAP_IN 1, ADAPT %0d, GAP_OUT 1, HOLD 1",
                                 SLEEP_CYCLES, WAKE_CYCLES, ADAPT_CYCLES);
        else
            expected = $sformatf("SLEEP %0d, WAKE %0d, LATCH 1, HOLD 1", SLEEP_CYCLES, WAKE_CYCLES);
        if (frame < 0) begin
            check($sformatf("start-up: %s", phases), phases == expected);
        end else begin
            check($sformatf("frame %0d: %s", frame, phases), phases == expected);
            frames_checked++;
        end
        if (phases != expected)
            $display("     expected %s", expected);
        phases = "";
        frame++;
    endtask

    always @(negedge clk) begin
        string name;
        bit in_reset, in_gap, in_adapt;
        if (rst_n) begin
            name = dut.state.name();
            in_reset = name == "RESET";
            in_adapt = name == "ADAPT";
            in_gap = name == "GAP_IN" || name == "GAP_OUT";

            // Check the outputs against the state
            if (sleep !== (name == "SLEEP") || sb !== (in_reset || in_adapt) || sc !== !(in_gap || in_adapt)
                    || (!in_reset && boost !== 1'b0)) begin
                if (output_errors == 0)
                    $display("FAIL outputs in %s at %0t: sleep %b boost %b sb %b sc %b",
                             name, $time, sleep, boost, sb, sc);
                output_errors++;
            end

            // Judge at the latch whether ADAPT is due, from the start of the last one
            // ADAPT would begin two cycles after the first cycle of LATCH.
            if (name == "LATCH" && current != "LATCH")
                adapt_due = last_adapt < 0 || cycle + 2 - last_adapt >= ADAPT_PERIOD;
            if (name == "ADAPT" && current != "ADAPT")
                last_adapt = cycle;
            cycle++;

            // Add the finished phase to the frame
            if (name == current) begin
                length++;
            end else begin
                if (current != "")
                    phases = {phases, phases == "" ? "" : ", ", $sformatf("%s %0d", current, length)};
                if (name == "SLEEP")
                    close_frame();
                current = name;
                length = 1;
            end
        end
    end

    // Watch sb and sc between clock edges too
    always @(negedge sb)
        if (rst_n)
            reset_over = 1'b1;

    always @(sb or sc)
        if (reset_over && sb !== 1'b0 && sc !== 1'b0) begin
            $display("FAIL sb and sc high together at %0t", $time);
            overlaps++;
        end

    // Drive one frame's winner word and check the latch at the end of WAKE
    // The word is set in SLEEP and may change late_ns after the fall of sleep; win is asynchronous,
    // so every change is placed 300 ns past a rising edge.
    task automatic run_frame(input string name, input logic [7:0] word, input logic [7:0] late_word,
                             input int late_ns, input bit expect_valid, input logic [7:0] expect_code);
        time wake_start;
        string flag;
        if (expect_valid)
            flag = "valid";
        else
            flag = "miss";
        @(posedge sleep);
        #(37 * PERIOD + 300) win = word;
        @(negedge sleep);
        wake_start = $time;
        if (late_ns > 0)
            #(late_ns) win = late_word;
        #(wake_start + WAKE_CYCLES * PERIOD + 100 - $time);
        check($sformatf("frame %0d, %s: valid %b miss %b code %0d (expected %s, code %0d)",
                        latches_checked, name, valid, miss, code, flag, expect_code),
              valid === expect_valid && miss === !expect_valid && code === expect_code);
        latches_checked++;
    endtask

    initial begin : frames
        wait (rst_n);

        // Map each row to its code
        for (int row = 1; row <= 8; row++)
            run_frame($sformatf("row %0d", row), 8'd1 << (row - 1), '0, 0, 1'b1, 8'(row + 2));

        // Miss on a two-hot and an empty word, keeping the code
        run_frame("rows 3 and 5 together", 8'b0001_0100, '0, 0, 1'b0, 8'd10);
        run_frame("row 4", 8'b0000_1000, '0, 0, 1'b1, 8'd6);
        run_frame("no row", 8'b0000_0000, '0, 0, 1'b0, 8'd6);

        // Object moves from 5 m to 4.5 m during SLEEP
        // Row 8 still leads for the first 8 us after wake, then row 7 takes over.
        run_frame("object at 5 m, row 8", 8'b1000_0000, '0, 0, 1'b1, 8'd10);
        run_frame("object now at 4.5 m, row 8 for 8.3 us, then row 7", 8'b1000_0000, 8'b0100_0000, 8300,
                  1'b1, 8'd9);

        // Change the word near the end of WAKE
        // The synchroniser delays win by two edges, so a change 26.3 us after the fall of sleep
        // reaches the synchronised word for exactly the last STABLE_CYCLES cycles of WAKE.
        run_frame("row 3, then row 5 for the last 4 synchronised cycles", 8'b0000_0100, 8'b0001_0000,
                  (WAKE_CYCLES - STABLE_CYCLES - 2) * PERIOD + 300, 1'b1, 8'd7);
        run_frame("row 5, then row 2 for the last 3 synchronised cycles", 8'b0001_0000, 8'b0000_0010,
                  (WAKE_CYCLES - STABLE_CYCLES - 1) * PERIOD + 300, 1'b0, 8'd7);
        run_frame("row 2, then row 6 in the last synchronised cycle", 8'b0000_0010, 8'b0010_0000,
                  (WAKE_CYCLES - 3) * PERIOD + 300, 1'b0, 8'd7);

        // Run on past the ADAPT of frame 15
        run_frame("row 6", 8'b0010_0000, '0, 0, 1'b1, 8'd8);
        run_frame("row 1", 8'b0000_0001, '0, 0, 1'b1, 8'd3);

        // Let the follower close the last frame
        @(posedge sleep);
        repeat (2) @(negedge clk);
        finish_test();
    end

    // Stop a run that hangs
    initial begin
        #(30 * 1000 * PERIOD);
        $display("FAIL timed out at %0t", $time);
        failures++;
        finish_test();
    end

endmodule
