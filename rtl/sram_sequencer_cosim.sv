// sram_sequencer behind one input and one output vector for d_cosim

`timescale 1ns / 1ps
`default_nettype none

module sram_sequencer_cosim (
    input  wire [24:0] in_bits,
    output wire [26:0] out_bits
);

    // The outputs are gathered through wires of their own. Wired straight to slices of out_bits,
    // the latches are lost in Verilator's inlining and lint reports their blocks as NOLATCH.
    wire [3:0]  a_q;
    wire [15:0] d_q;
    wire        en;
    wire        we;
    wire        rd;
    wire        clamp;
    wire        iso;
    wire        hdrn;
    wire        ready;

    sram_sequencer sequencer (
        .clk   (in_bits[0]),
        .cen   (in_bits[1]),
        .wen   (in_bits[2]),
        .a     (in_bits[6:3]),
        .d     (in_bits[22:7]),
        .sleep (in_bits[23]),
        .rstn  (in_bits[24]),
        .a_q   (a_q),
        .d_q   (d_q),
        .en    (en),
        .we    (we),
        .rd    (rd),
        .clamp (clamp),
        .iso   (iso),
        .hdrn  (hdrn),
        .ready (ready)
    );

    assign out_bits = {ready, hdrn, iso, clamp, rd, we, en, d_q, a_q};

endmodule

`default_nettype wire
