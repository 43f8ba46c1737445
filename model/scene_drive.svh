// Scene drive shared by the model testbenches

// Blend the uniform background and the bar pattern into the pixel currents
task automatic set_scene(real distance_m, real background_a, real light, real pattern);
    for (int row = 1; row <= 8; row++)
        for (int column = 1; column <= 8; column++)
            channel.analog.iph[(row - 1) * 8 + column - 1] = light *
                ((1.0 - pattern) * background_a +
                 pattern * jesrange_scene_pkg::pixel_current(row, column, distance_m, background_a));
endtask

// Ramp one of the blends over the 1 us edge of the scene generator
task automatic ramp_light(real distance_m, real background_a);
    for (int step = 1; step <= 20; step++) begin
        set_scene(distance_m, background_a, step / 20.0, 0.0);
        #50;
    end
endtask

task automatic ramp_pattern(real distance_m, real background_a);
    for (int step = 1; step <= 20; step++) begin
        set_scene(distance_m, background_a, 1.0, step / 20.0);
        #50;
    end
endtask
