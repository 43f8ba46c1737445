// Model rows on one lit pixel

`timescale 1ns / 1ps

module model_rows_tb;

    logic sleep, sb, sc;
    logic [7:0] win;
    int column, dim;

    jesrange_model analog (
        .sleep(sleep),
        .boost(1'b0),
        .sb(sb),
        .sc(sc),
        .win(win)
    );

    // Report the rows and the winner word
    task automatic report(string label);
        $display("%s_row2_ua = %0.6f", label, analog.sml[1] * 1e6);
        $display("%s_row5_ua = %0.6f", label, analog.sml[4] * 1e6);
        $display("%s_win = %0d", label, win);
        $display("%s_vo_mv = %0.4f", label, analog.vo[8 + column - 1] * 1e3);
        $display("%s_node_mv = %0.4f", label, analog.node[8 + column - 1] * 1e3);
    endtask

    // Adapt to 1 nA, then light one pixel of row 2 to e nA
    initial begin
        if (!$value$plusargs("column=%d", column))
            column = 4;
        if (!$value$plusargs("dim=%d", dim))
            dim = 0;
        sleep = 1'b0;
        sb = 1'b1;
        sc = 1'b1;
        #1;
        for (int pixel = 0; pixel < 64; pixel++)
            analog.iph[pixel] = 1e-9;
        #10000;
        sb = 1'b0;
        #10000;
        analog.iph[8 + column - 1] = 1e-9 * $exp(1.0);
        #1000000;
        report("settled");

        // Sleep, dim the pixel back if asked, then read before the restart delay, one restart_time
        // after it and long after it
        // Change the light just after the edge, so the model closes its awake step first.
        sleep = 1'b1;
        #1;
        if (dim)
            analog.iph[8 + column - 1] = 1e-9;
        #2049;
        report("early");
        #100000;
        report("asleep");
        sleep = 1'b0;
        #2000;
        report("restart");
        #2000;
        report("recovering");
        #36000;
        report("awake");
        $finish;
    end

endmodule
