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

    localparam logic [4:0] SETTLE_LAST = 5'd15;  // 16 cycles for the fine DAC
    localparam logic [4:0] WINDOW_LAST = 5'd23;  // 24 cycles after CAL
    localparam logic [4:0] SYNC_LAST   = 5'd1;   // 2 cycles through the synchroniser

    typedef enum logic [2:0] {IDLE, SETTLE, STROBE, WINDOW, SYNC} state_t;

    state_t     state;
    logic [4:0] count;
    logic [1:0] bit_index;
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
    // during the settle cycles, except the last, so that an edge a few ns
    // after CAL is never lost.
    always_ff @(posedge TRIG or posedge flag_clear)
        if (flag_clear) flag <= 1'b0;
        else            flag <= 1'b1;

    // synchronise flag and TRIG
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) {flag_sync, flag_meta, trig_sync, trig_meta} <= '0;
        else          {flag_sync, flag_meta, trig_sync, trig_meta} <= {flag_meta, flag, trig_meta, TRIG};

    // search one bit at a time, MSB first
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            count       <= '0;
            bit_index   <= 2'd3;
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
                        FINE       <= 4'b1000;
                        DONE       <= 1'b0;
                        flag_clear <= 1'b1;
                    end

                SETTLE: begin
                    count      <= count + 1'b1;
                    flag_clear <= (count < SETTLE_LAST - 5'd1);
                    if (count == SETTLE_LAST) begin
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
                        // a threshold that fired is below 0.5 pe: keep the bit
                        if (!(flag_sync || trig_at_arm))
                            FINE[bit_index] <= 1'b0;
                        flag_clear <= 1'b1;
                        count      <= '0;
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

                default: state <= IDLE;
            endcase
        end
    end

endmodule
