// Parameter reader on a known file

`timescale 1ns / 1ps

module model_params_tb;

    logic [7:0] win;

    jesrange_model analog (
        .sleep(1'b0),
        .boost(1'b0),
        .sb(1'b1),
        .sc(1'b1),
        .win(win)
    );

    initial begin
        #1;
        $display("ut = %0.6e", analog.ut);
        $display("kappa = %0.6e", analog.kappa);
        $display("c_in = %0.6e", analog.c_in);
        $display("amp_pole = %0.6e", analog.amp_pole);
        $display("gain = %0.6e", analog.gain);
        $display("t_restart = %0.6e", analog.t_restart);
        $display("slice_gm = %0.6e", analog.slice_gm);
        $display("slice_dead = %0.6e", analog.slice_dead);
        $display("slice_i0 = %0.6e", analog.slice_i0);
        $display("wta_res = %0.6e", analog.wta_res);
        $display("wta_delay = %0.6e", analog.wta_delay);
        $display("float_rise = %0.6e", analog.float_rise);
        $display("float_time = %0.6e", analog.float_time);
        $display("restart_share = %0.6e", analog.restart_share);
        $display("restart_time = %0.6e", analog.restart_time);
        $display("surge_current = %0.6e", analog.surge_current);
        $display("surge_time = %0.6e", analog.surge_time);
        $display("surge_decay = %0.6e", analog.surge_decay);
        $display("leak_rate = %0.6e", analog.leak_rate);
        $display("t_partial = %0.6e", analog.t_partial);
        $display("partial_share = %0.6e", analog.partial_share);
        $display("wta_charge = %0.6e", analog.wta_charge);
        $display("adapt_shift = %0.6e", analog.adapt_shift);
        $display("adapt_share = %0.6e", analog.adapt_share);
        $finish;
    end

endmodule
