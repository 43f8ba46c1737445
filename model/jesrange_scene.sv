// jesrange scene optics

package jesrange_scene_pkg;

    // Optics and array
    localparam real FOCAL_M      = 0.050;
    localparam real APERTURE_M   = 0.050 / 1.8;
    localparam real PITCH_M      = 30e-6;
    localparam real BACKGROUND_A = 1e-9;
    localparam real CONTRAST     = 0.10;
    localparam real SIGMA0_PX    = 0.4;
    localparam real PI           = 3.14159265358979323846;

    // Thin-lens image distance
    function automatic real image_distance(real distance_m);
        return 1.0 / (1.0 / FOCAL_M - 1.0 / distance_m);
    endfunction

    // Distance in focus on row k
    function automatic real row_distance(int row);
        return 1.5 + 0.5 * (row - 1);
    endfunction

    // Blur diameter of one row, in pixels
    function automatic real blur_px(int row, real distance_m);
        real v_row, v_object, difference;
        v_row = image_distance(row_distance(row));
        v_object = image_distance(distance_m);
        difference = v_row > v_object ? v_row - v_object : v_object - v_row;
        return APERTURE_M * difference / v_object / PITCH_M;
    endfunction

    // Kept amplitude of the 2-pixel bar period
    function automatic real kept_amplitude(int row, real distance_m);
        real b, sigma2;
        b = blur_px(row, distance_m);
        sigma2 = SIGMA0_PX * SIGMA0_PX + (b / 4.0) * (b / 4.0);
        return $exp(-PI * PI * sigma2 / 2.0);
    endfunction

    // Pixel current, bar centred on column 1
    function automatic real pixel_current(int row, int column, real distance_m, real background_a);
        real sign;
        sign = column % 2 == 1 ? 1.0 : -1.0;
        return background_a * (1.0 + sign * CONTRAST * kept_amplitude(row, distance_m));
    endfunction

endpackage
