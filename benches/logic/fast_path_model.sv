// Fast path and discriminator model

`timescale 1ns / 1ps

module fast_path_model (
    input  logic [3:0] FINE,
    input  logic       CAL,
    output logic       TRIG
);

    real threshold [16];  // pe, at each fine code
    real sigma = 0.0;     // pe rms, noise added to each trial
    int  jitter_seed = 7;
    int  noise_seed = 3;
    logic level = 1'b0;   // TRIG held high by a threshold at or below the baseline
    logic pulse = 1'b0;   // TRIG from the 0.5 pe pulse

    assign TRIG = level | pulse;

    // draw from 0 to 1 and advance the seed
    task automatic uniform(inout int seed, output real value);
        value = ($random(seed) & 32'h7fffffff) / 2147483648.0;
    endtask

    // draw from a unit normal by Box-Muller
    task automatic normal(inout int seed, output real value);
        real radius, angle;
        uniform(seed, radius);
        uniform(seed, angle);
        value = $sqrt(-2.0 * $ln(1.0 - radius)) * $cos(6.283185307179586 * angle);
    endtask

    // Set T(k) = offset + the sum of k steps. Each step is the LSB times a
    // factor drawn from 1 - spread to 1 + spread with the given seed.
    task automatic load(input real offset, input real lsb, input real spread, input int seed);
        int state;
        real draw;
        state = seed;
        threshold[0] = offset;
        for (int k = 1; k < 16; k++) begin
            uniform(state, draw);
            threshold[k] = threshold[k - 1] + lsb * (1.0 + spread * (2.0 * draw - 1.0));
        end
        level = (threshold[FINE] <= 0.0);
    endtask

    // set the noise of each trial, 0 for none
    task automatic noise(input real rms, input int seed);
        sigma = rms;
        noise_seed = seed;
    endtask

    task automatic settle();
        real delay;
        uniform(jitter_seed, delay);
        delay = 50.0 + 200.0 * delay;
        #(delay) level = (threshold[FINE] <= 0.0);
    endtask

    task automatic fire(input real t);
        real delay, width;
        uniform(jitter_seed, delay);
        delay = 6.0 + 12.0 * t / 0.5 + 5.0 * delay;
        width = 3.0 + 30.0 * (0.5 - t) / 0.5;
        #(delay) pulse = 1'b1;
        #(width) pulse = 1'b0;
    endtask

    // follow FINE after the fine DAC settles, 50 to 250 ns
    always @(FINE) fork settle(); join_none

    // Fire a few ns after CAL when the threshold lies below 0.5 pe plus the
    // trial's noise. A code near that fires later and narrower, and the
    // jitter puts the edge at any phase of CLK.
    always @(posedge CAL) begin : trial
        real draw, effective;
        draw = 0.0;
        if (sigma > 0.0) normal(noise_seed, draw);
        effective = threshold[FINE] - sigma * draw;
        if (threshold[FINE] > 0.0 && effective < 0.5)
            fork fire((effective > 0.0) ? effective : 0.0); join_none
    end

endmodule
