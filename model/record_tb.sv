// Model records over distance and frames

`timescale 1ns / 1ps

module record_tb;

    localparam real BACKGROUND_A = 1e-9;

    logic clk, rst_n, sleep, boost, sb, sc, valid, miss;
    logic [7:0] win, code;
    string record;
    int frames;
    real mean, first_mean, first_sml;

    jesrange_channel_model channel (.*);

    `include "scene_drive.svh"

    `include "clock_drive.svh"

    // Start from reset in the dark, as the wake-up run does
    // Call this on a whole microsecond, so the clock meets the same phase as at time 0.
    task automatic restart(real distance_m);
        realtime start;
        start = $realtime;
        rst_n = 1'b0;
        set_scene(distance_m, BACKGROUND_A, 0.0, 0.0);
        #2000;
        fork
            ramp_light(distance_m, BACKGROUND_A);
            begin
                #505;
                rst_n = 1'b1;
            end
        join
        #(start + 210000 - $realtime);
        ramp_pattern(distance_m, BACKGROUND_A);
    endtask

    // Read the latch at the end of the next WAKE
    task automatic next_latch;
        wait (sleep === 1'b1);
        @(negedge sleep);
        #33500;
    endtask

    initial begin
        if (!$value$plusargs("record=%s", record))
            $fatal(1, "record_tb: give +record=distance or +record=still");
        if (!$value$plusargs("frames=%d", frames))
            frames = 80;

        // Code against distance, one wake-up each after the scene appears
        if (record == "distance") begin
            for (int centimetres = 130; centimetres <= 550; centimetres += 5) begin
                restart(centimetres / 100.0);
                next_latch();
                $display("record %0.2f %0d %0d", centimetres / 100.0, code, valid);
            end

        // Still object at 3 m over many frames
        end else if (record == "still") begin
            restart(3.0);
            for (int frame = 1; frame <= frames; frame++) begin
                next_latch();
                mean = 0.0;
                for (int pixel = 0; pixel < 64; pixel++)
                    mean += channel.analog.vo[pixel] / 64.0;
                if (frame == 1) begin
                    first_mean = mean;
                    first_sml = channel.analog.sml[3];
                end
                $display("record %0d %0d %0d %0.3f %0.2f", frame, code, valid,
                         1000.0 * (mean - first_mean), 100.0 * channel.analog.sml[3] / first_sml);
            end

        end else begin
            $fatal(1, "record_tb: unknown record %s", record);
        end
        $finish;
    end

endmodule
