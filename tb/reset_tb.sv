// Reset test of sram_sequencer: counts outputs left unknown after reset

`timescale 1ns / 1ps
`default_nettype none

module reset_tb;

    logic        clk;
    logic        rstn;
    logic        cen;
    logic        wen;
    logic [3:0]  a;
    logic [15:0] d;
    logic        sleep;

    wire [3:0]  a_q;
    wire [15:0] d_q;
    wire        en;
    wire        we;
    wire        rd;
    wire        clamp;
    wire        iso;
    wire        hdrn;
    wire        ready;

    sram_sequencer dut (
        .clk   (clk),
        .rstn  (rstn),
        .cen   (cen),
        .wen   (wen),
        .a     (a),
        .d     (d),
        .sleep (sleep),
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

    // 50 MHz clock, running through reset
    initial clk = 1'b0;
    always #10 clk = !clk;

    integer unknown_outputs;

    task automatic count(input string name, input logic [15:0] value);
        if ($isunknown(value)) begin
            $display("unknown after reset: %s = %b", name, value);
            unknown_outputs = unknown_outputs + 1;
        end
    endtask

    // The check is made just after the release and before the next rising edge, so an
    // output without a reset cannot be cleaned up by the clock first.
    initial begin
        rstn  = 1'b0;
        cen   = 1'b1;
        wen   = 1'b1;
        a     = '0;
        d     = '0;
        sleep = 1'b0;

        #45 rstn = 1'b1;
        #3;

        unknown_outputs = 0;
        count("a_q", {12'd0, a_q});
        count("d_q", d_q);
        count("en", {15'd0, en});
        count("we", {15'd0, we});
        count("rd", {15'd0, rd});
        count("clamp", {15'd0, clamp});
        count("iso", {15'd0, iso});
        count("hdrn", {15'd0, hdrn});
        count("ready", {15'd0, ready});
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

`default_nettype wire
