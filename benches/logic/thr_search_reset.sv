// Threshold search reset test

`timescale 1ns / 1ps

module thr_search_reset;

    localparam int RESET_CYCLES = 8;
    localparam int START_CYCLES = 10;

    // longer than a search of 16 trials on every bit, 1520 cycles
    localparam int AFTER_CYCLES = 1600;

    // Every signal starts unknown and the clock is held off for the first
    // 20 ns, as at power-up.
    logic       clk;
    logic       rst_n;
    logic       start;
    logic       trig;
    logic [3:0] fine;
    logic       cal, done;

    int unknowns = 0;
    int samples = 0;
    bit checking = 0;

    thr_search dut (
        .CLK(clk), .RST_N(rst_n), .START(start), .TRIG(trig),
        .FINE(fine), .CAL(cal), .DONE(done)
    );

    // 40 MHz clock from 20 ns
    initial begin
        #20 clk = 1'b0;
        forever #12.5 clk = ~clk;
    end

    // TRIG toggles at a period unrelated to CLK from 31 ns
    initial begin
        #31 trig = 1'b0;
        forever #17.3 trig = ~trig;
    end

    // count samples with x or z on any output bit
    task automatic sample(input string where);
        logic [5:0] outputs;
        logic       unknown;
        outputs = {fine, cal, done};
        unknown = 1'b0;
        samples++;
        for (int bit_number = 0; bit_number < 6; bit_number++)
            if (outputs[bit_number] === 1'bx || outputs[bit_number] === 1'bz)
                unknown = 1'b1;
        if (unknown) begin
            unknowns++;
            $display("unknown at %.1f ns (%s): FINE %b CAL %b DONE %b",
                     $realtime, where, fine, cal, done);
        end
    endtask

    always @(clk) if (checking) sample(rst_n ? "after release" : "in reset");
    always @(fine or cal or done) if (checking) sample("output change");

    initial begin
        $display("thr_search reset test: outputs before reset");
        #40 $display("FINE %b CAL %b DONE %b", fine, cal, done);

        $display("thr_search reset test: reset for %0d cycles", RESET_CYCLES);
        start = 1'b0;
        rst_n = 1'b0;
        #1 checking = 1;
        sample("reset asserted");
        repeat (RESET_CYCLES) @(negedge clk);

        $display("thr_search reset test: %0d cycles after release, START after %0d, TRIG toggling",
                 AFTER_CYCLES, START_CYCLES);
        #4.1 rst_n = 1'b1;
        repeat (START_CYCLES) @(negedge clk);
        start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
        repeat (AFTER_CYCLES - START_CYCLES - 2) @(negedge clk);
        checking = 0;

        $display("FINE %b CAL %b DONE %b after %0d samples", fine, cal, done, samples);
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $display("thr_search reset test: end");
        $finish;
    end

endmodule
