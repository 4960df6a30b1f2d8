// sram_sequencer behind one input and one output vector for d_cosim

`timescale 1ns / 1ps
`default_nettype none

module sram_sequencer_cosim (
    input  wire [24:0] in_bits,
    output wire [27:0] out_bits
);

    sram_sequencer sequencer (
        .clk   (in_bits[0]),
        .cen   (in_bits[1]),
        .wen   (in_bits[2]),
        .a     (in_bits[6:3]),
        .d     (in_bits[22:7]),
        .sleep (in_bits[23]),
        .rstn  (in_bits[24]),
        .a_q   (out_bits[3:0]),
        .d_q   (out_bits[19:4]),
        .wlen  (out_bits[20]),
        .pren  (out_bits[21]),
        .we    (out_bits[22]),
        .rd    (out_bits[23]),
        .clamp (out_bits[24]),
        .iso   (out_bits[25]),
        .hdrn  (out_bits[26]),
        .ready (out_bits[27])
    );

endmodule

`default_nettype wire
