// Threshold search

`timescale 1ns / 1ps

module thr_search (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       TRIG,
    output logic [3:0] FINE,
    output logic       CAL,
    output logic       DONE
);

    // Trial timing in CLK cycles. Within a bit CAL repeats every 23 cycles
    // (575 ns at 40 MHz). Keep it no shorter, because the fast shaper's tail
    // of a few tenths of a mV a pe lasts about 1 us after each pulse.
    localparam int SETTLE_CYCLES = 16;  // fine DAC, before the first trial of a bit
    localparam int REST_CYCLES   = 4;   // before each later trial at the same code
    localparam int WINDOW_CYCLES = 16;  // after CAL
    localparam int SYNC_CYCLES   = 2;

    // Decide each bit by counting trials, because the noise at the
    // discriminator is about one fine step. A bit is kept once 5 trials fire
    // and cleared once 12 do not, which is "at least 5 of 16" with an early
    // stop. A code that fires that often lies below about 0.5 pe plus half
    // the noise's sigma, so the found code sits on either side of 0.5 pe
    // instead of up to a step below it, and the counts keep a code 0.1 pe
    // away from being taken on a few unlucky trials.
    localparam int TRIALS          = 16;
    localparam int FIRES_TO_KEEP   = 5;
    localparam int MISSES_TO_CLEAR = TRIALS - FIRES_TO_KEEP + 1;

    localparam logic [3:0] SETTLE_LAST = 4'(SETTLE_CYCLES - 1);
    localparam logic [3:0] REST_LAST   = 4'(REST_CYCLES - 1);
    localparam logic [3:0] WINDOW_LAST = 4'(WINDOW_CYCLES - 1);
    localparam logic [3:0] SYNC_LAST   = 4'(SYNC_CYCLES - 1);
    localparam logic [2:0] FIRES_LAST  = 3'(FIRES_TO_KEEP - 1);
    localparam logic [3:0] MISSES_LAST = 4'(MISSES_TO_CLEAR - 1);

    typedef enum logic [2:0] {IDLE, SETTLE, REST, STROBE, WINDOW, SYNC} state_t;

    state_t     state;
    logic [3:0] count;
    logic [1:0] bit_index;
    logic [2:0] fires;
    logic [3:0] misses;
    logic       fired;
    logic [3:0] wait_last;
    logic       start_seen;
    logic       trig_meta, trig_sync;
    logic       trig_at_arm;
    logic       flag, flag_clear;
    logic       flag_meta, flag_sync;
    logic       reset_meta, reset_n;

    // release reset on a clock edge
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {reset_n, reset_meta} <= 2'b00;
        else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

    // Any TRIG rising edge sets the flag while it is armed. It is held clear
    // during the settle and rest cycles, except the last, so that an edge a
    // few ns after CAL is never lost.
    always_ff @(posedge TRIG or posedge flag_clear)
        if (flag_clear) flag <= 1'b0;
        else            flag <= 1'b1;

    // synchronise flag and TRIG
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) {flag_sync, flag_meta, trig_sync, trig_meta} <= '0;
        else          {flag_sync, flag_meta, trig_sync, trig_meta} <= {flag_meta, flag, trig_meta, TRIG};

    // a threshold that fired is below 0.5 pe
    assign fired = flag_sync || trig_at_arm;

    // a bit's first trial waits for the fine DAC, a later one only rests
    assign wait_last = (state == SETTLE) ? SETTLE_LAST : REST_LAST;

    // search one bit at a time, MSB first
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            count       <= '0;
            bit_index   <= 2'd3;
            fires       <= '0;
            misses      <= '0;
            FINE        <= 4'd8;
            CAL         <= 1'b0;
            DONE        <= 1'b0;
            start_seen  <= 1'b0;
            trig_at_arm <= 1'b0;
            flag_clear  <= 1'b1;
        end else begin
            start_seen <= START;
            case (state)
                IDLE:
                    if (START && !start_seen) begin
                        state      <= SETTLE;
                        count      <= '0;
                        bit_index  <= 2'd3;
                        fires      <= '0;
                        misses     <= '0;
                        FINE       <= 4'b1000;
                        DONE       <= 1'b0;
                        flag_clear <= 1'b1;
                    end

                SETTLE, REST: begin
                    count      <= count + 1'b1;
                    flag_clear <= (count < wait_last - 4'd1);
                    if (count == wait_last) begin
                        state       <= STROBE;
                        trig_at_arm <= trig_sync;
                        CAL         <= 1'b1;
                    end
                end

                STROBE: begin
                    state <= WINDOW;
                    count <= '0;
                    CAL   <= 1'b0;
                end

                WINDOW: begin
                    count <= count + 1'b1;
                    if (count == WINDOW_LAST) begin
                        state <= SYNC;
                        count <= '0;
                    end
                end

                SYNC: begin
                    count <= count + 1'b1;
                    if (count == SYNC_LAST) begin
                        flag_clear <= 1'b1;
                        count      <= '0;

                        // count the trial, or decide the bit
                        if (fired && fires != FIRES_LAST) begin
                            state <= REST;
                            fires <= fires + 1'b1;
                        end else if (!fired && misses != MISSES_LAST) begin
                            state  <= REST;
                            misses <= misses + 1'b1;
                        end else begin
                            fires  <= '0;
                            misses <= '0;
                            if (!fired)
                                FINE[bit_index] <= 1'b0;
                            if (bit_index == 2'd0) begin
                                state <= IDLE;
                                DONE  <= 1'b1;
                            end else begin
                                state               <= SETTLE;
                                bit_index           <= bit_index - 1'b1;
                                FINE[bit_index - 1] <= 1'b1;
                            end
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
