// dac_logic netlist as one d_cosim instance, its ports in the SPICE instance's order
`timescale 1ns/1ps

// ngspice's Icarus shim passes each port as one 32-bit word, so a wider port loses its upper
// bits and stalls the run at the first clock edge. The 67 outputs go out as three ports.
module dac_logic_cosim (pins, unary_low, unary_high, binary_out);
    // clk, rst_n, d[9] to d[0]
    input [0:11] pins;
    output [0:31] unary_low;
    output [0:30] unary_high;
    output [0:3] binary_out;

    wire [62:0] unary;
    wire [3:0] binary;

    dac_logic netlist (
        .clk(pins[0]),
        .rst_n(pins[1]),
        .d(pins[2:11]),
        .unary(unary),
        .binary(binary)
    );

    genvar k;
    for (k = 0; k < 32; k = k + 1) begin : low
        assign unary_low[k] = unary[k];
    end
    for (k = 0; k < 31; k = k + 1) begin : high
        assign unary_high[k] = unary[32 + k];
    end
    for (k = 0; k < 4; k = k + 1) begin : bits
        assign binary_out[k] = binary[k];
    end
endmodule
