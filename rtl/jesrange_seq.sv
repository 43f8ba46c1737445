// jesrange sequencer

`timescale 1ns / 1ps

module jesrange_seq #(
    parameter int RESET_CYCLES  = 200,
    parameter int SLEEP_CYCLES  = 200,
    parameter int WAKE_MIN      = 8,
    parameter int WAKE_MAX      = 32,
    parameter int STABLE_CYCLES = 4,
    parameter int ADAPT_CYCLES  = 50
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] win,
    output logic       sleep,
    output logic       sb,
    output logic       sc,
    output logic [7:0] code,
    output logic       valid,
    output logic       miss
);

    function automatic int larger(int a, int b);
        return a > b ? a : b;
    endfunction

    localparam int LONGEST = larger(larger(RESET_CYCLES, SLEEP_CYCLES), larger(WAKE_MAX, ADAPT_CYCLES));
    localparam int COUNT_BITS = $clog2(LONGEST + 1);
    localparam int RUN_BITS = $clog2(STABLE_CYCLES + 1);

    typedef enum logic [2:0] {
        RESET,
        HOLD,
        SLEEP,
        WAKE,
        LATCH,
        GAP_IN,
        ADAPT,
        GAP_OUT
    } state_t;

    state_t state, state_next;
    logic [COUNT_BITS-1:0] count;
    logic [RUN_BITS-1:0] run;
    logic [7:0] win_meta, win_sync, win_last;
    logic reset_meta, reset_done_n;
    logic last_one_hot, settled;
    logic [7:0] last_code;

    // Release reset on a clock edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_done_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_done_n <= reset_meta;
        end

    // Synchronise the winner word
    always_ff @(posedge clk or negedge reset_done_n)
        if (!reset_done_n) begin
            win_meta <= '0;
            win_sync <= '0;
        end else begin
            win_meta <= win;
            win_sync <= win_meta;
        end

    // Track how long one one-hot word has held
    always_ff @(posedge clk or negedge reset_done_n)
        if (!reset_done_n) begin
            win_last <= '0;
            run      <= '0;
        end else begin
            win_last <= win_sync;
            if (state != WAKE || win_sync == '0 || (win_sync & (win_sync - 8'd1)) != '0)
                run <= '0;
            else if (win_sync != win_last)
                run <= RUN_BITS'(1);
            else if (run < RUN_BITS'(STABLE_CYCLES))
                run <= run + RUN_BITS'(1);
        end

    assign settled = run >= RUN_BITS'(STABLE_CYCLES);
    assign last_one_hot = win_last != '0 && (win_last & (win_last - 8'd1)) == '0;

    // Map bit i of the word to the code i + 3
    always_comb begin
        last_code = '0;
        for (int i = 0; i < 8; i++)
            if (win_last[i])
                last_code = 8'(i + 3);
    end

    // Choose the next state
    always_comb begin
        state_next = state;
        case (state)
            RESET:   if (count == COUNT_BITS'(RESET_CYCLES - 1)) state_next = HOLD;
            HOLD:    state_next = SLEEP;
            SLEEP:   if (count == COUNT_BITS'(SLEEP_CYCLES - 1)) state_next = WAKE;
            WAKE:    if (count == COUNT_BITS'(WAKE_MAX - 1) || (count >= COUNT_BITS'(WAKE_MIN - 1) && settled)) state_next = LATCH;
            LATCH:   state_next = GAP_IN;
            GAP_IN:  state_next = ADAPT;
            ADAPT:   if (count == COUNT_BITS'(ADAPT_CYCLES - 1)) state_next = GAP_OUT;
            GAP_OUT: state_next = HOLD;
            default: state_next = RESET;
        endcase
    end

    // Advance the state and its cycle count
    always_ff @(posedge clk or negedge reset_done_n)
        if (!reset_done_n) begin
            state <= RESET;
            count <= '0;
        end else begin
            state <= state_next;
            count <= state_next == state ? count + COUNT_BITS'(1) : '0;
        end

    // Register the switch and bias controls from the next state
    always_ff @(posedge clk or negedge reset_done_n)
        if (!reset_done_n) begin
            sleep <= 1'b0;
            sb    <= 1'b1;
            sc    <= 1'b1;
        end else begin
            sleep <= state_next == SLEEP;
            sb    <= state_next == RESET || state_next == ADAPT;
            sc    <= state_next != GAP_IN && state_next != ADAPT && state_next != GAP_OUT;
        end

    // Latch the code on entering LATCH
    always_ff @(posedge clk or negedge reset_done_n)
        if (!reset_done_n) begin
            code  <= '0;
            valid <= 1'b0;
            miss  <= 1'b0;
        end else if (state == WAKE && state_next == LATCH) begin
            valid <= last_one_hot;
            miss  <= !last_one_hot;
            if (last_one_hot)
                code <= last_code;
        end

endmodule
