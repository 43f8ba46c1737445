// Wake-up measure on known signals

`timescale 1ns / 1ps

module wake_measure_tb;

    logic sleep, valid, done;
    logic [7:0] win;
    real sml, glitch_us, glitch_end_us, end_us;
    int row, valid_high;
    string shape;

    wake_measure #(
        .RIGHT_BIT(3)
    ) measure (
        .sleep(sleep),
        .win(win),
        .valid(valid),
        .sml(sml),
        .done(done)
    );

    // Read the case
    initial begin
        if (!$value$plusargs("glitch=%f", glitch_us)) glitch_us = 20.0;
        if (!$value$plusargs("glitch_end=%f", glitch_end_us)) glitch_end_us = 21.0;
        if (!$value$plusargs("row=%d", row)) row = 4;
        if (!$value$plusargs("valid=%d", valid_high)) valid_high = 1;
        if (!$value$plusargs("shape=%s", shape)) shape = "exp";
        if (!$value$plusargs("end=%f", end_us)) end_us = 70.0;
    end

    // Sleep from 5 us, awake at 10 us, asleep again at 60 us
    initial begin
        sleep = 1'b0;
        #5000 sleep = 1'b1;
        #5000 sleep = 1'b0;
        #50000 sleep = 1'b1;
    end

    // Right word at 17 us, row 6 flickers once, valid at 42 us
    initial begin
        win = '0;
        #1;
        fork
            #(17000 - 1) win[row - 1] = 1'b1;
            #(glitch_us * 1000 - 1) win[5] = 1'b1;
            #(glitch_end_us * 1000 - 1) win[5] = 1'b0;
        join
    end

    initial begin
        valid = 1'b0;
        #42000 valid = valid_high != 0;
    end

    // Row current from wake-up, 1 uA scale
    // Update it 5 ns ahead of the measure's 50 ns grid with the value due on the grid.
    initial begin
        real t_us;
        sml = 0.0;
        #5;
        forever begin
            t_us = ($realtime + 5.0) * 1e-3 - 10.0;
            if (t_us < 0.0 || shape == "none")
                sml = 0.0;
            else if (shape == "ramp")
                sml = 1e-6 * t_us / 32.0;
            else
                sml = 1e-6 * (1.0 - $exp(-t_us / 10.0));
            #10;
        end
    end

    initial begin
        wait (done === 1'b1);
        $finish;
    end

    initial begin
        #(end_us * 1000);
        $fatal(1, "wake_measure_tb: no measure by %0.1f us", end_us);
    end

endmodule
