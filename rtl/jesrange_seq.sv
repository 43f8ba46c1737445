// jesrange sequencer

`timescale 1ns / 1ps

module jesrange_seq #(
    parameter int RESET_CYCLES  = 200,
    parameter int BOOST_CYCLES  = 50,
    parameter int SLEEP_CYCLES  = 200,
    parameter int WAKE_CYCLES   = 32,
    parameter int STABLE_CYCLES = 4,
    parameter int ADAPT_CYCLES  = 50,
    parameter int ADAPT_PERIOD  = 1000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] win,
    output logic       sleep,
    output logic       boost,
    output logic       sb,
    output logic       sc,
    output logic [7:0] code,
    output logic       valid,
    output logic       miss
);

    function automatic int larger(int a, int b);
        return a > b ? a : b;
    endfunction

    localparam int LONGEST = larger(larger(RESET_CYCLES, SLEEP_CYCLES), larger(WAKE_CYCLES, ADAPT_CYCLES));
    localparam int COUNT_BITS = $clog2(LONGEST + 1);
    localparam int RUN_BITS = $clog2(STABLE_CYCLES + 1);
    localparam int SINCE_BITS = $clog2(ADAPT_PERIOD + 1);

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
    logic [SINCE_BITS-1:0] since_adapt;
    logic [RUN_BITS-1:0] run, run_next;
    logic [7:0] win_meta, win_sync, win_last;
    logic reset_meta, reset_done_n;
    logic sync_one_hot, settled, adapt_frame;
    logic [7:0] sync_code;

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

    assign sync_one_hot = win_sync != '0 && (win_sync & (win_sync - 8'd1)) == '0;

    // Count how long one one-hot word has held during WAKE
    // The count includes the current cycle, so the latch at the end of WAKE judges the last
    // STABLE_CYCLES cycles of the synchronised word and not the ones before the last.
    always_comb
        if (state != WAKE || !sync_one_hot)
            run_next = '0;
        else if (win_sync != win_last)
            run_next = RUN_BITS'(1);
        else if (run < RUN_BITS'(STABLE_CYCLES))
            run_next = run + RUN_BITS'(1);
        else
            run_next = run;

    always_ff @(posedge clk or negedge reset_done_n)
        if (!reset_done_n) begin
            win_last <= '0;
            run      <= '0;
        end else begin
            win_last <= win_sync;
            run      <= run_next;
        end

    assign settled = run_next >= RUN_BITS'(STABLE_CYCLES);

    // Map bit i of the word (row i + 1) to the code i + 3
    always_comb begin
        sync_code = '0;
        for (int i = 0; i < 8; i++)
            if (win_sync[i])
                sync_code = 8'(i + 3);
    end

    // ADAPT is due once ADAPT_PERIOD cycles will have passed since the last one began
    // LATCH leads ADAPT by two cycles, so the period is judged two cycles ahead.
    assign adapt_frame = 32'(since_adapt) + 2 >= ADAPT_PERIOD;

    // Choose the next state
    // WAKE always runs its full length. An early exit on a stable word could latch the previous
    // frame's row while the receptors still move to the new scene. ADAPT follows the latch only
    // when it is due, because each ADAPT shares node a, charged to vo in HOLD, with vf.
    always_comb begin
        state_next = state;
        case (state)
            RESET:   if (count == COUNT_BITS'(RESET_CYCLES - 1)) state_next = HOLD;
            HOLD:    state_next = SLEEP;
            SLEEP:   if (count == COUNT_BITS'(SLEEP_CYCLES - 1)) state_next = WAKE;
            WAKE:    if (count == COUNT_BITS'(WAKE_CYCLES - 1)) state_next = LATCH;
            LATCH:   if (adapt_frame) state_next = GAP_IN; else state_next = HOLD;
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

    // Count cycles from the start of the last ADAPT
    // The count starts full, so the first frame after RESET adapts, and it stops at ADAPT_PERIOD.
    always_ff @(posedge clk or negedge reset_done_n)
        if (!reset_done_n)
            since_adapt <= SINCE_BITS'(ADAPT_PERIOD);
        else if (state_next == ADAPT && state != ADAPT)
            since_adapt <= '0;
        else if (32'(since_adapt) < ADAPT_PERIOD)
            since_adapt <= since_adapt + SINCE_BITS'(1);

    // Register the switch and bias controls from the next state
    always_ff @(posedge clk or negedge reset_done_n)
        if (!reset_done_n) begin
            sleep <= 1'b0;
            boost <= 1'b1;
            sb    <= 1'b1;
            sc    <= 1'b1;
        end else begin
            sleep <= state_next == SLEEP;
            boost <= state_next == RESET && count < COUNT_BITS'(BOOST_CYCLES - 1);
            sb    <= state_next == RESET || state_next == ADAPT;
            sc    <= state_next != GAP_IN && state_next != ADAPT && state_next != GAP_OUT;
        end

    // Latch the code at the end of WAKE: valid if the word held one one-hot value
    always_ff @(posedge clk or negedge reset_done_n)
        if (!reset_done_n) begin
            code  <= '0;
            valid <= 1'b0;
            miss  <= 1'b0;
        end else if (state == WAKE && state_next == LATCH) begin
            valid <= settled;
            miss  <= !settled;
            if (settled)
                code <= sync_code;
        end

endmodule
