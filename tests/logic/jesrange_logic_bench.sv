// Sequencer bench around the channel model

`timescale 1ns / 1ps

module jesrange_logic_bench;

    import jesrange_scene_pkg::*;

    localparam int PERIOD        = 1000;
    localparam int WAKE_CYCLES   = 32;
    localparam int STABLE_CYCLES = 4;
    localparam int SYNC_CYCLES   = 2;
    localparam real BACKGROUND_A = 1e-9;

    logic clk = 1'b0;
    logic rst_n;
    wire sleep, boost, sb, sc, valid, miss;
    wire [7:0] win, code;

    int failures = 0;
    int checks = 0;

    jesrange_channel_model dut (.*);

    always #(PERIOD / 2) clk = !clk;

    initial rst_n <= 1'b0;

    task automatic check(input string name, input bit ok);
        checks++;
        if (ok) begin
            $display("pass %s", name);
        end else begin
            $display("FAIL %s", name);
            failures++;
        end
    endtask

    // Scenes
    task automatic show_uniform(input real current_a);
        for (int pixel = 0; pixel < 64; pixel++)
            dut.analog.iph[pixel] = current_a;
    endtask

    task automatic show_object(input real distance_m);
        for (int row = 1; row <= 8; row++)
            for (int column = 1; column <= 8; column++)
                dut.analog.iph[(row - 1) * 8 + column - 1] = pixel_current(row, column, distance_m, BACKGROUND_A);
    endtask

    // The nearer object fills columns 1 to 5, the farther one columns 6 to 8
    task automatic show_two_objects(input real near_m, input real far_m);
        for (int row = 1; row <= 8; row++)
            for (int column = 1; column <= 8; column++)
                dut.analog.iph[(row - 1) * 8 + column - 1] =
                    pixel_current(row, column, column <= 5 ? near_m : far_m, BACKGROUND_A);
    endtask

    function automatic int expected_code(input real distance_m);
        return $rtoi((distance_m - 1.5) / 0.5 + 0.5) + 3;
    endfunction

    // Sequence helpers
    task automatic restart;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    // Wait for the next SLEEP, then for its latch
    task automatic wait_sleep;
        @(posedge sleep);
        #(PERIOD / 4);
    endtask

    task automatic wait_latch;
        @(negedge sleep);
        repeat (WAKE_CYCLES + 2) @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic expect_code(input string name, input int code_wanted);
        check($sformatf("%s: code %0d valid %b miss %b, want code %0d valid", name, code, valid, miss, code_wanted),
              valid === 1'b1 && miss === 1'b0 && code === 8'(code_wanted));
    endtask

    task automatic expect_miss(input string name);
        check($sformatf("%s: valid %b miss %b, want a miss", name, valid, miss),
              valid === 1'b0 && miss === 1'b1);
    endtask

    // Every distance of the range, each appearing during the first SLEEP after reset
    task automatic every_distance;
        $display("logic bench: every distance from 1.5 to 5 m");
        for (int step = 0; step < 8; step++) begin
            real distance_m = 1.5 + 0.5 * step;
            show_uniform(BACKGROUND_A);
            restart();
            wait_sleep();
            show_object(distance_m);
            wait_latch();
            expect_code($sformatf("object at %.1f m", distance_m), expected_code(distance_m));
        end
    endtask

    // No object, then two objects, then a move during SLEEP
    task automatic scenes;
        $display("logic bench: no object, two objects, a move during sleep");
        show_uniform(BACKGROUND_A);
        restart();
        wait_sleep();
        wait_latch();
        expect_miss("no object");

        restart();
        wait_sleep();
        show_two_objects(2.0, 4.0);
        wait_latch();
        expect_code("objects at 2.0 m (five columns) and 4.0 m (three columns)", expected_code(2.0));

        show_uniform(BACKGROUND_A);
        restart();
        wait_sleep();
        show_object(5.0);
        wait_latch();
        expect_code("object at 5.0 m", expected_code(5.0));
        wait_sleep();
        show_object(4.5);
        wait_latch();
        expect_code("object moved from 5.0 to 4.5 m during sleep", expected_code(4.5));
    endtask

    // A word that settles late in WAKE
    // Force the winner word to a new row some cycles before the latch. Two synchroniser cycles
    // pass before the sequencer sees it, so it is valid only with STABLE_CYCLES + 2 cycles to go.
    task automatic late_word(input int lead);
        bit want_valid;
        want_valid = lead >= STABLE_CYCLES + SYNC_CYCLES;
        show_object(2.0);
        restart();
        wait_sleep();
        @(negedge sleep);
        force dut.sequencer.win = 8'b0000_0010;
        repeat (WAKE_CYCLES - lead) @(posedge clk);
        #1 force dut.sequencer.win = 8'b0010_0000;
        repeat (lead + 2) @(posedge clk);
        #(PERIOD / 4);
        if (want_valid)
            expect_code($sformatf("word changed %0d cycles before the latch", lead), 8);
        else
            expect_miss($sformatf("word changed %0d cycles before the latch", lead));
        release dut.sequencer.win;
    endtask

    // Reset in every state
    task automatic reset_in_state(input int state_wanted);
        show_object(3.0);
        restart();
        wait (int'(dut.sequencer.state) == state_wanted);
        @(negedge clk);
        rst_n = 1'b0;
        #(PERIOD / 4);
        check($sformatf("reset in state %0d: sleep %b boost %b sb %b sc %b code %0d valid %b miss %b",
                        state_wanted, sleep, boost, sb, sc, code, valid, miss),
              {sleep, boost, sb, sc, code, valid, miss} === {1'b0, 1'b1, 1'b1, 1'b1, 8'd0, 1'b0, 1'b0});
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        check($sformatf("reset in state %0d: back in RESET after release", state_wanted),
              int'(dut.sequencer.state) == 0);
    endtask

    initial begin
        every_distance();
        scenes();
        for (int lead = STABLE_CYCLES; lead <= STABLE_CYCLES + SYNC_CYCLES + 1; lead++)
            late_word(lead);
        $display("logic bench: reset in every state");
        for (int state = 0; state < 8; state++)
            reset_in_state(state);
        $display("logic bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
