// Scene functions on known cases

module model_scene_tb;

    import jesrange_scene_pkg::*;

    initial begin
        $display("blur_r3_3m0 = %0.12e", blur_px(3, 3.0));
        $display("blur_r5_3m0 = %0.12e", blur_px(5, 3.0));
        $display("kept_r4_3m0 = %0.12e", kept_amplitude(4, 3.0));
        $display("kept_r7_4m5 = %0.12e", kept_amplitude(7, 4.5));
        $display("kept_r8_4m5 = %0.12e", kept_amplitude(8, 4.5));
        $display("current_r4_c1_3m0 = %0.12e", pixel_current(4, 1, 3.0, 1e-9));
        $display("current_r4_c2_3m0 = %0.12e", pixel_current(4, 2, 3.0, 1e-9));
        $display("current_r4_c1_bright = %0.12e", pixel_current(4, 1, 3.0, 4.5e-9));
    end

endmodule
