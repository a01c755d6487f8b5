// decoder co-simulation wrapper

`timescale 1ns / 1ps

// The Icarus bridge of d_cosim moves each port as one 32-bit word, so a
// 33-bit port loses its top bit. The inputs are split over two ports.
module decoder_cosim (
    input  logic [2:0]  control,
    input  logic [29:0] latches,
    output logic [7:0]  outputs
);

    logic [5:0] code;
    logic       valid, range_sync;

    decoder core (
        .clk   (control[2]),
        .rst_n (control[1]),
        .range (control[0]),
        .sa    (latches[29:15]),
        .sb    (latches[14:0]),
        .range_sync (range_sync),
        .code  (code),
        .valid (valid)
    );

    assign outputs = {code, valid, range_sync};

endmodule
