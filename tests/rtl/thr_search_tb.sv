// Threshold search RTL test

`timescale 1ns / 1ps

module thr_search_tb;

    localparam int NONE = -1;  // no TRIG edge
    localparam int HIGH = -2;  // TRIG already high before CAL

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       trig = 1'b0;
    logic [3:0] fine;
    logic       cal, done;

    int trial;
    int response [4];
    int failures = 0;

    thr_search dut (
        .CLK(clk), .RST_N(rst_n), .START(start), .TRIG(trig),
        .FINE(fine), .CAL(cal), .DONE(done)
    );

    // 40 MHz clock
    always #12.5 clk = ~clk;

    task automatic pulse_after(input int delay);
        #(delay) trig = 1'b1;
        #20 trig = 1'b0;
    endtask

    task automatic level_after(input int delay, input logic level);
        #(delay) trig = level;
    endtask

    // answer each CAL as the trial's response says
    task automatic respond();
        int now = trial;
        int next = (trial < 3) ? response[trial + 1] : NONE;
        int delay = response[now];
        trial = trial + 1;
        if (delay >= 0)
            fork pulse_after(delay); join_none
        if (delay == HIGH)
            fork level_after(100, 1'b0); join_none
        // raise TRIG in the next trial's settle, well after this window
        if (next == HIGH)
            fork level_after(700, 1'b1); join_none
    endtask

    always @(posedge cal) respond();

    task automatic check(input string name, input logic [3:0] got, input logic [3:0] want);
        if (got !== want) begin
            $display("FAIL %s: FINE %0d, expected %0d", name, got, want);
            failures++;
        end else
            $display("pass %s: FINE %0d", name, got);
    endtask

    // run one search with a response for each trial, MSB first
    task automatic search(input string name, input int r3, r2, r1, r0);
        logic [3:0] want;
        int         cycles;
        response = '{r3, r2, r1, r0};
        want = {r3 != NONE, r2 != NONE, r1 != NONE, r0 != NONE};
        trial = 0;
        trig = (r3 == HIGH);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while (!done && cycles < 400) begin
            @(negedge clk);
            cycles++;
        end
        trig = 1'b0;
        if (!done) begin
            $display("FAIL %s: no DONE after %0d cycles", name, cycles);
            failures++;
        end
        check(name, fine, want);
        repeat (4) @(negedge clk);
    endtask

    initial begin
        $display("thr_search: reset");
        rst_n = 1'b0;
        #3 if (fine !== 4'd8 || done !== 1'b0 || cal !== 1'b0) begin
            $display("FAIL reset: FINE %b DONE %b CAL %b", fine, done, cal);
            failures++;
        end
        #50 rst_n = 1'b1;
        repeat (4) @(negedge clk);

        $display("thr_search: TRIG edges after CAL");
        search("edge 5 ns", 5, 5, 5, 5);
        search("edge 20 ns", 20, 20, 20, 20);
        search("edge 26 ns", 26, 26, 26, 26);
        search("edge 590 ns", 590, 590, 590, 590);
        search("no edge", NONE, NONE, NONE, NONE);
        search("mixed 1010", 5, NONE, 590, NONE);
        search("mixed 0101", NONE, 26, NONE, 20);

        $display("thr_search: TRIG high before CAL");
        search("high before CAL", HIGH, HIGH, HIGH, HIGH);
        search("high on bit 1 only", NONE, NONE, HIGH, NONE);

        $display("thr_search: START during a search");
        fork
            search("start ignored", 5, NONE, 5, NONE);
            begin
                repeat (60) @(negedge clk);
                start = 1'b1;
                @(negedge clk) start = 1'b0;
            end
        join

        $display("thr_search: reset during a search");
        response = '{NONE, NONE, NONE, NONE};
        trial = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (100) @(negedge clk);
        rst_n = 1'b0;
        #5 if (fine !== 4'd8 || done !== 1'b0) begin
            $display("FAIL reset in search: FINE %0d DONE %b", fine, done);
            failures++;
        end else
            $display("pass reset in search: FINE %0d DONE %b", fine, done);
        #40 rst_n = 1'b1;
        repeat (4) @(negedge clk);
        search("search after reset", 20, 20, NONE, 26);

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "thr_search: %0d failures", failures);
        $finish;
    end

endmodule
