`timescale 1ns / 1ps

// d_cosim hands each port's bits over from the left, so the ascending ranges keep
// the order of the nodes on the deck's instance line
module sequencer_cosim (
    input  wire [0:24] pins_in,
    output wire [0:23] pins_out
);

    wire        ready, ce, we_core, ref_core;
    wire [3:0]  addr, a;
    wire [15:0] din, d;

    genvar i;
    for (i = 0; i < 4; i = i + 1) begin : address
        assign addr[i] = pins_in[5 + i];
        assign pins_out[4 + i] = a[i];
    end
    for (i = 0; i < 16; i = i + 1) begin : data
        assign din[i] = pins_in[9 + i];
        assign pins_out[8 + i] = d[i];
    end
    assign pins_out[0:3] = {ready, ce, we_core, ref_core};

    refresh_sequencer sequencer (
        .clk(pins_in[0]), .por_n(pins_in[1]), .rst_n(pins_in[2]), .req(pins_in[3]), .we(pins_in[4]),
        .addr(addr), .din(din), .ready(ready),
        .ce(ce), .we_core(we_core), .ref_core(ref_core), .a(a), .d(d)
    );

endmodule
