// Threshold search for d_cosim

`timescale 1ns / 1ps

// One input and one output vector, because vlnggen reorders ports.
module thr_search_cosim (
    input  logic [3:0] inputs,
    output logic [5:0] outputs
);

    logic [3:0] fine;
    logic       cal, done;

    thr_search search (
        .CLK   (inputs[3]),
        .RST_N (inputs[2]),
        .START (inputs[1]),
        .TRIG  (inputs[0]),
        .FINE  (fine),
        .CAL   (cal),
        .DONE  (done)
    );

    assign outputs = {fine, cal, done};

endmodule
