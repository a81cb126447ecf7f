// Ready qualifier co-simulation wrapper

`timescale 1ns/1ps

// Bundle the pins into one vector each way
// vlnggen reorders the ports of the top module, so d_cosim sees exactly one
// input vector and one output vector. The first pin of the d_cosim list lands
// on the most significant bit.
module ready_qual_cosim (
    input  logic [2:0] pins_in,
    output logic [0:0] pins_out
);

    ready_qual logic_core (
        .CLK  (pins_in[2]),
        .PD   (pins_in[1]),
        .COMP (pins_in[0]),
        .READY(pins_out[0])
    );

endmodule
