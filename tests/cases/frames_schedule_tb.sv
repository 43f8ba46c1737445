// Switch edges of the sequencer

`timescale 1ns / 1ps

module frames_schedule_tb;

    parameter int FRAMES = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [7:0] win = '0;
    logic sleep, boost, sb, sc, valid, miss;
    logic [7:0] code;
    int cycle = -1;
    int wakes = 0;

    jesrange_seq dut (.*);

    always #500 clk = !clk;

    // Count cycles from the first cycle of RESET
    always @(posedge clk)
        if (cycle >= 0 || dut.reset_done_n)
            cycle++;

    // Print every edge of sb and sleep by its cycle
    always @(sb)
        if (cycle >= 0)
            $display("edge sb %0d %0d", cycle, sb);

    always @(sleep)
        if (cycle >= 0)
            $display("edge sleep %0d %0d", cycle, sleep);

    always @(negedge sleep)
        if (cycle >= 0 && ++wakes == FRAMES) begin
            #(40 * 1000);
            $finish;
        end

    initial begin
        #2200 rst_n = 1'b1;
        #(100 * 1000 * 1000);
        $display("timed out");
        $fatal(1, "frames_schedule_tb timed out");
    end

endmodule
