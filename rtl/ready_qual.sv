// Ready qualifier

`timescale 1ns/1ps

module ready_qual (
    input  logic CLK,
    input  logic PD,
    input  logic COMP,
    output logic READY
);

    logic       clock_gated;
    logic [1:0] comp_sync;
    logic [4:0] count;

    // Gate the clock at the pin
    // A static AND with PD keeps every flop still in power-down. A latch gate
    // would leave its own latch toggling on the running clock.
    sky130_fd_sc_hd__and2b_1 clock_gate (
        .A_N(PD),
        .B  (CLK),
        .X  (clock_gated)
    );

    // Synchronise the comparator flag
    always_ff @(posedge clock_gated or posedge PD) begin
        if (PD)
            comp_sync <= 2'b00;
        else
            comp_sync <= {comp_sync[0], COMP};
    end

    // Count synchronised high cycles
    always_ff @(posedge clock_gated or posedge PD) begin
        if (PD) begin
            count <= '0;
            READY <= 1'b0;
        end else if (!comp_sync[1]) begin
            count <= '0;
            READY <= 1'b0;
        end else if (&count) begin
            READY <= 1'b1;
        end else begin
            count <= count + 5'd1;
        end
    end

endmodule
