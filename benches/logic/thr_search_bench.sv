// Threshold search bench

`timescale 1ns / 1ps

module thr_search_bench;

    typedef enum int {MODEL, DIRECTED, STUCK_LOW, STUCK_HIGH} source_t;

    localparam int NONE = -1;        // directed: no TRIG edge
    localparam int HIGH = -2;        // directed: TRIG already high before CAL
    localparam int FIRE_TRIALS = 5;  // trials of a bit whose code fires
    localparam int QUIET_TRIALS = 12;
    localparam int MOST_TRIALS = 16;
    localparam int FIRST_TRIAL_CYCLES = 35;  // settle, CAL, window and synchroniser
    localparam int NEXT_TRIAL_CYCLES = 23;   // rest, CAL, window and synchroniser
    localparam int TIMEOUT = 4 * (FIRST_TRIAL_CYCLES + (MOST_TRIALS - 1) * NEXT_TRIAL_CYCLES) + 40;

    // Edges of the directed patterns, in ns after CAL. The window closes
    // 425 ns after CAL, 17 cycles.
    localparam int EDGE = 20;
    localparam int INSIDE = 415;
    localparam int OUTSIDE = 435;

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

    // check that trials are at least 23 cycles apart
    always @(posedge cal) begin
        if (cal_rise > 0.0 && $realtime - cal_rise < NEXT_TRIAL_CYCLES * 25.0 - 0.1)
            fail($sformatf("CAL rose %.3f ns after the last", $realtime - cal_rise));
        strobes++;
        cal_rise = $realtime;
    end

    // check that CAL lasts one cycle, unless a reset cuts it short
    always @(negedge cal)
        if (rst_n === 1'b1 && cal_rise > 0.0
            && ($realtime - cal_rise < 24.9 || $realtime - cal_rise > 25.1))
            fail($sformatf("CAL lasted %.3f ns", $realtime - cal_rise));

    // CAL strobes of a noiseless search for a code
    function automatic int trials_for(input logic [3:0] code);
        trials_for = 0;
        for (int k = 0; k < 4; k++)
            trials_for += code[k] ? FIRE_TRIALS : QUIET_TRIALS;
    endfunction

    // cycles of a noiseless search for a code, without START
    function automatic int cycles_for(input logic [3:0] code);
        cycles_for = 4 * FIRST_TRIAL_CYCLES + (trials_for(code) - 4) * NEXT_TRIAL_CYCLES;
    endfunction

    // Run one search and check its code and strobes, or only the range of
    // strobes when want_strobes is negative
    task automatic search(input string name, input logic [3:0] want, input int want_strobes);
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
        else if (!$isunknown(want) && fine !== want)
            fail($sformatf("%s: FINE %0d, expected %0d", name, fine, want));
        if (want_strobes >= 0 && strobes != want_strobes)
            fail($sformatf("%s: %0d CAL strobes, expected %0d", name, strobes, want_strobes));
        if (strobes < 4 * FIRE_TRIALS || strobes > 4 * MOST_TRIALS)
            fail($sformatf("%s: %0d CAL strobes", name, strobes));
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
            search($sformatf("lsb %.3f seed %0d offset %.4f", lsb, seed, offset), want, trials_for(want));
            count++;
        end
        for (int k = 0; k < 16; k++)
            if (!reached[k]) fail($sformatf("sweep lsb %.3f: code %0d never expected", lsb, k));
        if (all_above == 0 || all_below == 0 || held_high == 0)
            fail($sformatf("sweep lsb %.3f: ends not reached", lsb));
        $display("sweep lsb %.3f pe spread %.0f %% seed %0d: %0d searches, %0d failures",
                 lsb, 100.0 * spread, seed, count, failures - previous);
    endtask

    // Sweep the offset over the range where 0.5 pe lies inside the fine
    // range, with noise on every trial, a new set of steps each search,
    // and check that the found threshold lies within 0.1 pe of 0.5 pe
    task automatic noisy_sweep(input real sigma, input real lsb, input real spread, input int seed);
        int previous, count, steps_seed;
        real offset, error, magnitude, largest, sum;
        previous = failures;
        count = 0;
        largest = 0.0;
        sum = 0.0;
        steps_seed = seed;
        source = MODEL;
        model.noise(sigma, seed);
        for (offset = 0.5 - 15.0 * lsb; offset < 0.5; offset = offset + 0.025 * lsb) begin
            steps_seed++;
            model.load(offset, lsb, spread, steps_seed);
            if (model.threshold[0] > 0.45 || model.threshold[15] < 0.55) continue;
            repeat (20) @(negedge clk);
            search($sformatf("noise %.3f steps %0d offset %.4f", sigma, steps_seed, offset), 4'bx, -1);
            error = model.threshold[fine] - 0.5;
            magnitude = (error < 0.0) ? -error : error;
            sum += error;
            if (magnitude > largest) largest = magnitude;
            if (magnitude > 0.1)
                fail($sformatf("noise %.3f steps %0d offset %.4f: code %0d at %.4f pe",
                               sigma, steps_seed, offset, fine, model.threshold[fine]));
            count++;
        end
        model.noise(0.0, seed);
        $display("noisy sweep %.3f pe rms, lsb %.3f pe spread %.0f %%: %0d searches, %0d failures",
                 sigma, lsb, 100.0 * spread, count, failures - previous);
        $display("noisy sweep: largest error %.4f pe, mean error %+.4f pe", largest, sum / count);
    endtask

    // Directed TRIG answers, one for each bit, or a pattern of trials
    // for a bit: f fires 20 ns after CAL, i just inside the window, o just
    // outside it, and anything else does not fire.
    int answer [4];
    string pattern [4];
    int tested = -1;
    int trial;

    task automatic pulse_after(input real delay);
        #(delay) directed_trig = 1'b1;
        #20 directed_trig = 1'b0;
    endtask

    // bit under test: the lowest bit set in FINE
    function automatic int bit_tested(input logic [3:0] code);
        bit_tested = 3;
        for (int k = 3; k >= 0; k--)
            if (code[k]) bit_tested = k;
    endfunction

    // Hold TRIG high 100 ns after each new code whose bit answers HIGH,
    // well inside the settle time
    task automatic follow(input logic [3:0] code);
        #100 directed_trig = !done && answer[bit_tested(code)] == HIGH;
    endtask

    always @(fine) if (source == DIRECTED) fork follow(fine); join_none

    // Answer each CAL as its bit and trial say. The pattern is copied out
    // first, because Icarus gives len() of an array element as the length
    // of the array.
    task automatic respond();
        int index, delay;
        string trials;
        index = bit_tested(fine);
        if (index != tested) begin
            tested = index;
            trial = 0;
        end
        delay = answer[index];
        trials = pattern[index];
        if (trials.len() > 0) begin
            delay = NONE;
            if (trial < trials.len())
                case (trials[trial])
                    "f": delay = EDGE;
                    "i": delay = INSIDE;
                    "o": delay = OUTSIDE;
                    default: delay = NONE;
                endcase
        end
        trial++;
        if (delay >= 0) fork pulse_after(delay); join_none
    endtask

    always @(posedge cal) if (source == DIRECTED) respond();

    // run a directed search with its expected code and strobes
    task automatic directed_search(input string name, input logic [3:0] want, input int want_strobes);
        source = DIRECTED;
        tested = -1;
        directed_trig = (answer[3] == HIGH);
        search(name, want, want_strobes);
        directed_trig = 1'b0;
        for (int k = 0; k < 4; k++) pattern[k] = "";
    endtask

    // every trial of a bit gives the same answer
    task automatic directed(input string name, input int r3, r2, r1, r0);
        logic [3:0] want;
        answer[3] = r3;
        answer[2] = r2;
        answer[1] = r1;
        answer[0] = r0;
        want = {r3 != NONE, r2 != NONE, r1 != NONE, r0 != NONE};
        directed_search(name, want, trials_for(want));
    endtask

    // Bit 2 follows a pattern of trials and the other bits fire on every
    // trial
    task automatic counting(input string name, input string trials, input logic kept, input int count);
        answer = '{EDGE, EDGE, EDGE, EDGE};
        pattern[2] = trials;
        directed_search(name, {1'b1, kept, 2'b11}, 3 * FIRE_TRIALS + count);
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
        search({name, ", next search"}, want, trials_for(want));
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

        $display("thr_search bench: offset sweep with noise");
        noisy_sweep(0.046, 0.055, 0.1, 41);

        $display("thr_search bench: directed TRIG edges after CAL");
        directed("edge 5 ns", 5, 5, 5, 5);
        directed("edge 20 ns", 20, 20, 20, 20);
        directed("edge 26 ns", 26, 26, 26, 26);
        directed("edge 390 ns", 390, 390, 390, 390);
        directed("no edge", NONE, NONE, NONE, NONE);
        directed("mixed 1010", 5, NONE, 390, NONE);
        directed("mixed 0101", NONE, 26, NONE, 20);
        directed("high before CAL", HIGH, HIGH, HIGH, HIGH);
        directed("high on bit 1 only", NONE, NONE, HIGH, NONE);

        // A peak-timed TRIG rises after FAST's peak, 35 to 60 ns after CAL
        // even for a pulse that only just crosses the threshold.
        directed("peak-timed 45 ns", 45, 45, 45, 45);
        directed("peak-timed 60 ns, 1001", 60, NONE, NONE, 60);

        $display("thr_search bench: counting the trials of a bit");
        counting("4 fires then 12 misses", "ffff............", 1'b0, 16);
        counting("11 misses then 5 fires", "...........fffff", 1'b1, 16);
        counting("5 fires among misses", ".f..f.f...ff", 1'b1, 12);
        counting("4 fires among 12 misses", "f...f...f...f...", 1'b0, 16);
        counting("5 edges just inside the window", "iiiii", 1'b1, 5);
        counting("edges just outside the window", "oooooooooooo", 1'b0, 12);
        counting("11 outside then 5 inside", "oooooooooooiiiii", 1'b1, 16);

        $display("thr_search bench: TRIG stuck");
        source = STUCK_LOW;
        search("TRIG stuck low", 4'd0, trials_for(4'd0));
        source = STUCK_HIGH;
        search("TRIG stuck high", 4'd15, trials_for(4'd15));

        // START again at eight points of a search, which must run on
        $display("thr_search bench: START during a search");
        source = MODEL;
        for (int point = 0; point < 8; point++) begin
            logic [3:0] want;
            int cycle;
            model.load(-0.2 + 0.1 * point, 0.055, 0.3, 5);
            want = expected();
            cycle = 5 + point * (cycles_for(want) - 20) / 7;
            fork
                search($sformatf("START again after %0d cycles", cycle), want, trials_for(want));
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
        reset_during("reset in the window", 1300.9);
        reset_during("reset in a rest of the last bit", 14500.2);
        reset_during("reset with CAL high", -1.0);

        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $display("thr_search bench: end");
        $finish;
    end

endmodule
