// Sequencer reset test

`timescale 1ns / 1ps

module reset_test;

    localparam int CHECK_CYCLES = 400;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [7:0] win = '0;
    logic sleep, sb, sc, valid, miss;
    logic [7:0] code;
    int unknown_outputs = 0;
    int seed = 1;

    jesrange_seq #(.SLEEP_CYCLES(20), .ADAPT_CYCLES(10)) dut (
        .clk, .rst_n, .win, .sleep, .sb, .sc, .code, .valid, .miss
    );

    always #500 clk = !clk;

    // Change win at random times, off the clock grid
    initial begin
        void'($value$plusargs("seed=%d", seed));
        $display("reset test: seed %0d, %0d cycles", seed, CHECK_CYCLES);
        void'($urandom(seed));
        forever begin
            #($urandom_range(1700, 300));
            win = 8'($urandom);
        end
    end

    // Count unknown output bits on each falling edge after reset is asserted
    initial begin
        #1700 rst_n = 1'b1;
        $display("reset test: rst_n released at %0d ns", $time);
        repeat (CHECK_CYCLES) begin
            @(negedge clk);
            unknown_outputs += $countbits({sleep, sb, sc, code, valid, miss}, 'x, 'z);
        end
        $display("reset test: sleep %b sb %b sc %b code %0d valid %b miss %b", sleep, sb, sc, code, valid, miss);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Assert reset again mid-frame and check the reset values
    initial begin
        #150300 rst_n = 1'b0;
        #20;
        if ({sleep, sb, sc, code, valid, miss} !== {3'b011, 8'd0, 2'b00}) begin
            $display("reset test: wrong reset values %b", {sleep, sb, sc, code, valid, miss});
            unknown_outputs += 1;
        end
        #2000 rst_n = 1'b1;
        $display("reset test: reset asserted again at 150300 ns");
    end

endmodule
