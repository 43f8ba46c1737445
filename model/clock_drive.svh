// 1 MHz clock of the model testbenches

    // Run the clock, first rising edge at 0.5 us
    initial begin
        clk = 1'b0;
        #500;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end
