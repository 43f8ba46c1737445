// Wake-up measure

`timescale 1ns / 1ps

module wake_measure #(
    parameter int RIGHT_BIT = 3
) (
    input  logic       sleep,
    input  logic [7:0] win,
    input  logic       valid,
    input  real        sml,
    output logic       done
);

    localparam real SAMPLE_NS = 50.0;
    localparam int  SAMPLES = 640;
    localparam real LATCH_NS = 32000.0;

    // The flag changes only at the latch, 32 us after wake-up. Read it half a cycle after
    // the following edge, because a frame without ADAPT falls asleep again at 34 us.
    localparam real FLAG_NS = 33500.0;

    realtime t_wake, t_close, t_right;
    real samples [0:SAMPLES];
    real t_valid_us, t_sml10_us, t_sml50_us, sml_final_na, window_us;
    logic sampled, flagged, valid_flag, closed;
    event woke;

    // Interpolate the first crossing of a fraction of the final current
    function automatic real crossing_us(real fraction);
        real level;
        level = fraction * samples[SAMPLES];
        if (samples[0] >= level)
            return 0.0;
        for (int k = 1; k <= SAMPLES; k++)
            if (samples[k] >= level)
                return (k - 1 + (level - samples[k - 1]) / (samples[k] - samples[k - 1])) * SAMPLE_NS * 1e-3;
        return -1.0;
    endfunction

    // Find the first wake-up
    // sleep leaves X for 0 at reset, which is no wake-up, so wait for it to be asserted first.
    initial begin
        done = 1'b0;
        wait (sleep === 1'b1);
        @(negedge sleep);
        t_wake = $realtime;
        $display("wake_measure: awake at %0.3f us", t_wake * 1e-3);
        -> woke;
    end

    // Sample the row current through WAKE
    initial begin
        sampled = 1'b0;
        @woke;
        for (int k = 0; k <= SAMPLES; k++) begin
            samples[k] = sml;
            if (k < SAMPLES)
                #(SAMPLE_NS);
        end
        sampled = 1'b1;
    end

    // Close the awake window early on request
    // A transistor run that stops before the next sleep judges the word only up to its last
    // sample, so +window_us gives the same window here. Without it the window ends at the next sleep.
    initial begin
        closed = 1'b0;
        if (!$value$plusargs("window_us=%f", window_us))
            window_us = -1.0;
        else if (window_us * 1e3 < FLAG_NS)
            $fatal(1, "wake_measure: a window of %0.1f us ends before the flag is read", window_us);
        @woke;
        if (window_us > 0.0) begin
            #(window_us * 1e3);
            closed = 1'b1;
        end
    end

    // Read the flag after the latch
    initial begin
        flagged = 1'b0;
        @woke;
        #(FLAG_NS);
        valid_flag = valid === 1'b1;
        flagged = 1'b1;
    end

    // Time the last wrong winner word before the next sleep
    // t_right is when the word last became right, or negative while it is wrong.
    initial begin
        @woke;
        t_right = win === 8'(1) << RIGHT_BIT ? t_wake : -1.0;
        forever begin
            @(win or sleep or closed);
            if (sleep === 1'b1 || closed)
                break;
            if (win !== 8'(1) << RIGHT_BIT)
                t_right = -1.0;
            else if (t_right < 0.0)
                t_right = $realtime;
        end
        t_close = $realtime;
        $display("wake_measure: window closed at %0.3f us", t_close * 1e-3);
        t_valid_us = ((t_right < 0.0 ? t_close : t_right) - t_wake) * 1e-3;

        // Check the current before timing it
        wait (sampled && flagged);
        sml_final_na = samples[SAMPLES] * 1e9;
        if (!(samples[SAMPLES] > 0.0))
            $fatal(1, "wake_measure: the row current is %g A at the end of WAKE", samples[SAMPLES]);
        t_sml10_us = crossing_us(0.1);
        t_sml50_us = crossing_us(0.5);

        $display("t_valid_us = %0.4f", t_valid_us);
        $display("t_sml10_us = %0.4f", t_sml10_us);
        $display("t_sml50_us = %0.4f", t_sml50_us);
        $display("sml_final_na = %0.4f", sml_final_na);
        $display("valid = %0d", valid_flag);
        done = 1'b1;
    end

endmodule
