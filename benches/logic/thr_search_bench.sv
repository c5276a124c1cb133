// Threshold search bench

`timescale 1ns / 1ps

module thr_search_bench;

    typedef enum int {MODEL, DIRECTED, STUCK_LOW, STUCK_HIGH} source_t;

    localparam int NONE = -1;        // directed: no TRIG edge
    localparam int HIGH = -2;        // directed: TRIG already high before CAL
    localparam int TIMEOUT = 400;    // cycles from START to DONE

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       trig;
    logic       model_trig;
    logic       directed_trig = 1'b0;
    logic [3:0] fine;
    logic       cal, done;
    source_t    source = MODEL;

    int failures = 0;
    int searches = 0;
    int strobes = 0;
    realtime cal_rise = 0.0;

    thr_search dut (
        .CLK(clk), .RST_N(rst_n), .START(start), .TRIG(trig),
        .FINE(fine), .CAL(cal), .DONE(done)
    );

    fast_path_model model (.FINE(fine), .CAL(cal), .TRIG(model_trig));

    assign trig = (source == MODEL)      ? model_trig :
                  (source == DIRECTED)   ? directed_trig :
                  (source == STUCK_HIGH) ? 1'b1 : 1'b0;

    // 40 MHz clock
    always #12.5 clk = ~clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    // Check that CAL lasts one cycle, unless a reset cuts it short
    always @(posedge cal) begin
        strobes++;
        cal_rise = $realtime;
    end

    always @(negedge cal)
        if (rst_n === 1'b1 && cal_rise > 0.0
            && ($realtime - cal_rise < 24.9 || $realtime - cal_rise > 25.1))
            fail($sformatf("CAL lasted %.3f ns", $realtime - cal_rise));

    // run one search and check its code and strobes
    task automatic search(input string name, input logic [3:0] want);
        int cycles;
        cycles = 0;
        searches++;
        strobes = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        if (done !== 1'b0) fail($sformatf("%s: DONE %b after START", name, done));
        while (done !== 1'b1 && cycles < TIMEOUT) begin
            @(negedge clk);
            cycles++;
        end
        if (done !== 1'b1)
            fail($sformatf("%s: no DONE after %0d cycles", name, cycles));
        else if (fine !== want)
            fail($sformatf("%s: FINE %0d, expected %0d", name, fine, want));
        if (strobes != 4)
            fail($sformatf("%s: %0d CAL strobes, expected 4", name, strobes));
        repeat (8) @(negedge clk);
    endtask

    // highest code whose threshold lies below 0.5 pe, or 0
    function automatic logic [3:0] expected();
        expected = 4'd0;
        for (int k = 0; k < 16; k++)
            if (model.threshold[k] < 0.5) expected = k;
    endfunction

    // Sweep the offset from below the whole range to above it
    task automatic sweep(input real lsb, input real spread, input int seed);
        logic [15:0] reached;
        int all_above, all_below, held_high, previous, count;
        real offset;
        logic [3:0] want;
        reached = '0;
        {all_above, all_below, held_high, count} = '0;
        previous = failures;
        source = MODEL;
        for (offset = 0.4 - 18.0 * lsb; offset < 0.7; offset = offset + 0.37 * lsb) begin
            model.load(offset, lsb, spread, seed);
            want = expected();
            reached[want] = 1'b1;
            if (model.threshold[0] >= 0.5) all_above++;
            if (model.threshold[15] < 0.5) all_below++;
            if (model.threshold[0] <= 0.0) held_high++;
            repeat (20) @(negedge clk);
            search($sformatf("lsb %.3f seed %0d offset %.4f", lsb, seed, offset), want);
            count++;
        end
        for (int k = 0; k < 16; k++)
            if (!reached[k]) fail($sformatf("sweep lsb %.3f: code %0d never expected", lsb, k));
        if (all_above == 0 || all_below == 0 || held_high == 0)
            fail($sformatf("sweep lsb %.3f: ends not reached", lsb));
        $display("sweep lsb %.3f pe spread %.0f %% seed %0d: %0d searches, %0d failures",
                 lsb, 100.0 * spread, seed, count, failures - previous);
    endtask

    // Directed TRIG answers, one for each trial, MSB first
    int response [4];
    int trial;

    task automatic pulse_after(input real delay);
        #(delay) directed_trig = 1'b1;
        #20 directed_trig = 1'b0;
    endtask

    task automatic level_after(input real delay, input logic level);
        #(delay) directed_trig = level;
    endtask

    // Answer each CAL as the trial says, and raise TRIG in the next trial's
    // settle time when that trial wants it high before CAL.
    task automatic respond();
        int delay, next;
        if (trial <= 3) begin
            delay = response[trial];
            next = (trial < 3) ? response[trial + 1] : NONE;
            trial++;
            if (delay >= 0) fork pulse_after(delay); join_none
            if (delay == HIGH) fork level_after(100, 1'b0); join_none
            if (next == HIGH) fork level_after(700, 1'b1); join_none
        end
    endtask

    always @(posedge cal) if (source == DIRECTED) respond();

    task automatic directed(input string name, input int r3, r2, r1, r0);
        source = DIRECTED;
        response[0] = r3;
        response[1] = r2;
        response[2] = r1;
        response[3] = r0;
        trial = 0;
        directed_trig = (r3 == HIGH);
        search(name, {r3 != NONE, r2 != NONE, r1 != NONE, r0 != NONE});
        directed_trig = 1'b0;
    endtask

    task automatic check_reset(input string name);
        if (fine !== 4'd8 || cal !== 1'b0 || done !== 1'b0)
            fail($sformatf("%s: FINE %b CAL %b DONE %b, expected 1000 0 0", name, fine, cal, done));
    endtask

    // Reset at a given time into a search, or 2 ns into the third CAL when
    // the time is negative, then search cleanly
    task automatic reset_during(input string name, input real delay);
        logic [3:0] want;
        source = MODEL;
        model.load(0.12, 0.055, 0.3, 5);
        want = expected();
        fork
            begin
                @(negedge clk) start = 1'b1;
                @(negedge clk) start = 1'b0;
            end
            begin
                if (delay < 0.0) begin
                    repeat (3) @(posedge cal);
                    #2;
                end else
                    #(delay);
                rst_n = 1'b0;
                #0.5 check_reset({name, ", at reset"});
            end
        join
        repeat (5) @(negedge clk);
        check_reset({name, ", in reset"});
        #3.3 rst_n = 1'b1;
        repeat (30) @(negedge clk);
        check_reset({name, ", after release"});
        search({name, ", next search"}, want);
    endtask

    initial begin
        $display("thr_search bench: reset");
        rst_n = 1'b0;
        #3 check_reset("power-on reset");
        #40.1 rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check_reset("after release");

        $display("thr_search bench: offset sweeps over the fine range");
        sweep(0.055, 0.3, 11);
        sweep(0.040, 0.5, 23);
        sweep(0.070, 0.2, 37);

        $display("thr_search bench: directed TRIG edges after CAL");
        directed("edge 5 ns", 5, 5, 5, 5);
        directed("edge 20 ns", 20, 20, 20, 20);
        directed("edge 26 ns", 26, 26, 26, 26);
        directed("edge 590 ns", 590, 590, 590, 590);
        directed("no edge", NONE, NONE, NONE, NONE);
        directed("mixed 1010", 5, NONE, 590, NONE);
        directed("mixed 0101", NONE, 26, NONE, 20);
        directed("high before CAL", HIGH, HIGH, HIGH, HIGH);
        directed("high on bit 1 only", NONE, NONE, HIGH, NONE);

        // A peak-timed TRIG rises after FAST's peak, 35 to 60 ns after CAL
        // even for a pulse that only just crosses the threshold.
        directed("peak-timed 45 ns", 45, 45, 45, 45);
        directed("peak-timed 60 ns, 1001", 60, NONE, NONE, 60);

        $display("thr_search bench: TRIG stuck");
        source = STUCK_LOW;
        search("TRIG stuck low", 4'd0);
        source = STUCK_HIGH;
        search("TRIG stuck high", 4'd15);

        $display("thr_search bench: START during a search");
        source = MODEL;
        for (int cycle = 5; cycle < 180; cycle = cycle + 29) begin
            model.load(-0.2 + 0.01 * cycle, 0.055, 0.3, 5);
            fork
                search($sformatf("START again after %0d cycles", cycle), expected());
                begin
                    repeat (cycle + 2) @(negedge clk);
                    start = 1'b1;
                    repeat (3) @(negedge clk);
                    start = 1'b0;
                end
            join
        end

        $display("thr_search bench: reset during a search");
        reset_during("reset in settle", 203.7);
        reset_during("reset in the window", 1480.9);
        reset_during("reset in the last bit", 3890.2);
        reset_during("reset with CAL high", -1.0);

        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $display("thr_search bench: end");
        $finish;
    end

endmodule
