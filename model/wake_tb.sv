// Model wake-up on the 3 m scene

`timescale 1ns / 1ps

module wake_tb;

    parameter int SLEEP_CYCLES = 200;
    localparam real DISTANCE_M = 3.0;
    localparam real BACKGROUND_A = 1e-9;
    localparam int  RIGHT_ROW = 4;

    logic clk, rst_n, sleep, boost, sb, sc, valid, miss, done;
    logic [7:0] win, code;

    jesrange_channel_model #(
        .SLEEP_CYCLES(SLEEP_CYCLES)
    ) channel (.*);

    wake_measure #(
        .RIGHT_BIT(RIGHT_ROW - 1)
    ) measure (
        .sleep(sleep),
        .win(win),
        .valid(valid),
        .sml(channel.analog.sml[RIGHT_ROW - 1]),
        .done(done)
    );

    `include "scene_drive.svh"

    `include "clock_drive.svh"

    // Release reset
    // The transistor bench's reset crosses mid-supply a few ns after the edge at 2.5 us.
    initial begin
        rst_n = 1'b0;
        #2505;
        rst_n = 1'b1;
    end

    // Light the scene and show the bars in the first sleep
    initial begin
        #2000;
        $display("wake_tb: lighting the background");
        ramp_light(DISTANCE_M, BACKGROUND_A);
        #(210000 - $realtime);
        $display("wake_tb: showing the %0.1f m scene", DISTANCE_M);
        ramp_pattern(DISTANCE_M, BACKGROUND_A);
    end

    // Print the bar contrast of the sharp row 1 and 2 us after the first wake-up, the mean of its odd
    // outputs less the mean of its even ones, and the time after the fall of sleep of the model state
    // that gave it, for the model bench to read the transistor run at the same time
    function automatic real row_contrast();
        real total;
        total = 0.0;
        for (int column = 1; column <= 8; column++)
            total += (column % 2 == 1 ? 0.25 : -0.25) * channel.analog.vo[(RIGHT_ROW - 1) * 8 + column - 1];
        return total;
    endfunction

    initial begin
        realtime t_fall;
        wait (sleep === 1'b1);
        @(negedge sleep);
        t_fall = $realtime;
        for (int us = 1; us <= 2; us++) begin
            #(us * 1000.0 - ($realtime - t_fall));
            $display("contrast_%0dus_mv = %0.6f", us, 1e3 * row_contrast());
            $display("contrast_%0dus_at_us = %0.6f", us, (channel.analog.t_last - t_fall) * 1e-3);
        end
    end

    // Stop once the measure has printed
    // A measure that never finishes is a failed run, not a missing line.
    initial begin
        wait (done === 1'b1);
        $finish;
    end

    initial begin
        #((SLEEP_CYCLES + 400) * 1000.0);
        $fatal(1, "wake_tb: no wake-up measured by %0.1f us", $realtime * 1e-3);
    end

endmodule
