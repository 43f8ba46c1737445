// Sequencer reset test

`timescale 1ns / 1ps

module jesrange_reset_tb;

    localparam int PERIOD = 1000;
    localparam int HELD_CYCLES = 5;
    localparam int RELEASED_CYCLES = 10;

    logic clk = 1'b0;
    logic rst_n;
    logic [7:0] win = 'x;
    logic sleep, boost, sb, sc, valid, miss;
    logic [7:0] code;

    int unknown_outputs = 0;

    jesrange_seq dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // Assert reset with a nonblocking write, so every process is already waiting for its edge from x
    initial rst_n <= 1'b0;

    task automatic sample(input string moment);
        int unknown;
        unknown = $countbits({sleep, boost, sb, sc, code, valid, miss}, 'x, 'z);
        unknown_outputs += unknown;
        $display("reset test: %s, sleep %b boost %b sb %b sc %b code %b valid %b miss %b, %0d unknown",
                 moment, sleep, boost, sb, sc, code, valid, miss, unknown);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("reset test: rst_n low from 0 ns, win unknown");
        #100;
        sample("before the first clock edge");
        for (int cycle = 1; cycle <= HELD_CYCLES; cycle++) begin
            @(negedge clk);
            sample($sformatf("reset held, cycle %0d", cycle));
        end

        // Release between edges and let win float
        #200 rst_n = 1'b1;
        win = 'z;
        $display("reset test: rst_n released at %0t, win floating", $time);
        for (int cycle = 1; cycle <= RELEASED_CYCLES; cycle++) begin
            @(negedge clk);
            sample($sformatf("released, cycle %0d", cycle));
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
