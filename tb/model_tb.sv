// Figures of the timed model at one corner, with the stimulus of the macro benches

`timescale 1ns / 1ps
`default_nettype none

module model_tb;

    localparam real PERIOD = 20.0;
    localparam real FIRST_EDGE = 10.0;
    localparam logic [3:0] WORD = 4'd5;
    localparam logic [3:0] OTHER = 4'd10;
    localparam logic [15:0] DATA = 16'hA5C3;

    logic        clk;
    logic        rstn;
    logic        cen;
    logic        wen;
    logic [3:0]  a;
    logic [15:0] d;
    logic        sleep;
    wire  [15:0] q;
    wire         ready;

    sram16x16 dut (
        .CLK   (clk),
        .CEN   (cen),
        .WEN   (wen),
        .A     (a),
        .D     (d),
        .SLEEP (sleep),
        .RSTN  (rstn),
        .Q     (q),
        .READY (ready)
    );

    // 50 MHz, first rising edge at 10 ns
    initial begin
        clk = 1'b0;
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // inputs change at CLK falling, half a period before the edge that takes them
    task automatic present(input logic enable_n, input logic write_n, input logic [3:0] address,
                           input logic [15:0] data, input logic sleep_request);
        @(negedge clk);
        cen   = enable_n;
        wen   = write_n;
        a     = address;
        d     = data;
        sleep = sleep_request;
    endtask

    real release_time;
    real edge_time;
    real access_ns;
    real wake_ns;
    integer failures;

    task automatic check(input logic [15:0] expected);
        if (q !== expected) begin
            $display("model_tb: read %h where %h was stored", q, expected);
            failures = failures + 1;
        end
    endtask

    initial begin
        rstn = 1'b0;
        cen = 1'b1;
        wen = 1'b1;
        a = '0;
        d = '0;
        sleep = 1'b0;
        failures = 0;
        #3 rstn = 1'b1;

        // wake from reset, write two words, read the first
        present(1'b1, 1'b1, 4'd0, 16'h0000, 1'b0);
        present(1'b1, 1'b1, 4'd0, 16'h0000, 1'b0);
        present(1'b0, 1'b0, WORD, DATA, 1'b0);
        present(1'b0, 1'b0, OTHER, ~DATA, 1'b0);
        present(1'b0, 1'b1, WORD, 16'h0000, 1'b0);
        @(posedge clk);
        edge_time = $realtime;
        @(q);
        access_ns = $realtime - edge_time;
        check(DATA);

        // sleep, wake, and read the other word, so that every Q bit moves
        present(1'b1, 1'b1, 4'd0, 16'h0000, 1'b1);
        present(1'b1, 1'b1, 4'd0, 16'h0000, 1'b1);
        present(1'b1, 1'b1, 4'd0, 16'h0000, 1'b1);
        present(1'b1, 1'b1, 4'd0, 16'h0000, 1'b0);
        release_time = $realtime;
        if (dut.standby_ua <= 0.0) begin
            $display("model_tb: the model draws no standby current while asleep");
            failures = failures + 1;
        end
        present(1'b1, 1'b1, 4'd0, 16'h0000, 1'b0);
        present(1'b0, 1'b1, OTHER, 16'h0000, 1'b0);
        @(q);
        wake_ns = $realtime - release_time;
        check(~DATA);
        present(1'b1, 1'b1, 4'd0, 16'h0000, 1'b0);
        @(posedge clk);

        $display("model_access_ns = %0.4f", access_ns);
        $display("model_read_energy_pj = %0.4f", dut.read_energy_pj);
        $display("model_wake_ns = %0.4f", wake_ns);
        $display("model_standby_ua = %0.5f", dut.i_standby_ua);
        $display("model_failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
