// Threshold search with noisy trials

`timescale 1ns / 1ps

module thr_search_noise;

    localparam int TIMEOUT = 4000;   // cycles from START to DONE

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       trig;
    logic [3:0] fine;
    logic       cal, done;

    real sigma;           // pe rms, independent on each trial
    int  seed;
    int  searches;
    int  found [16];
    int  timeouts = 0;

    thr_search dut (
        .CLK(clk), .RST_N(rst_n), .START(start), .TRIG(trig),
        .FINE(fine), .CAL(cal), .DONE(done)
    );

    fast_path_model model (.FINE(fine), .CAL(cal), .TRIG(trig));

    // 40 MHz clock
    always #12.5 clk = ~clk;

    // read the thresholds, one "code threshold" line each
    task automatic load(input string path);
        int handle, code, count;
        real value;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "thr_search_noise: cannot read %s", path);
        count = 0;
        while ($fscanf(handle, "%d %f", code, value) == 2) begin
            if (code < 0 || code > 15)
                $fatal(1, "thr_search_noise: code %0d in %s", code, path);
            model.threshold[code] = value;
            count++;
        end
        $fclose(handle);
        if (count != 16)
            $fatal(1, "thr_search_noise: %0d thresholds in %s, expected 16", count, path);
    endtask

    initial begin
        string path;
        int cycles;
        if (!$value$plusargs("table=%s", path) || !$value$plusargs("sigma=%f", sigma)
            || !$value$plusargs("searches=%d", searches) || !$value$plusargs("seed=%d", seed))
            $fatal(1, "thr_search_noise: give +table, +sigma, +searches and +seed");
        load(path);
        model.noise(sigma, seed);
        foreach (found[code]) found[code] = 0;
        $display("thr_search_noise: %0d searches, %.4f pe rms a trial, seed %0d", searches, sigma, seed);

        // release reset, then search again and again
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        for (int search = 0; search < searches; search++) begin
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            cycles = 0;
            while (done !== 1'b1 && cycles < TIMEOUT) begin
                @(negedge clk);
                cycles++;
            end
            if (done !== 1'b1)
                timeouts++;
            else
                found[fine]++;
            repeat (40) @(negedge clk);
        end

        // one line a code, then the counts
        foreach (found[code])
            $display("code %0d found %0d", code, found[code]);
        $display("timeouts = %0d", timeouts);
        $display("thr_search_noise: end");
        $finish;
    end

endmodule
