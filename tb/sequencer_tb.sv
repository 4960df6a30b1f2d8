// Self-checking testbench of the sram16x16 model, with the sequencer RTL inside. The steps drive
// the pins through the sequences of the datasheet, with decoy values on A, D, WEN and CEN after
// every rising edge. A reference (a copy of the array and of the sleep sequence, stepped at every
// rising edge from the pins as driven) predicts READY, the clamps, the header, Q and the
// sequencer's latched outputs, and any change that the reference does not expect is counted too.

`timescale 1ns / 1ps
`default_nettype none

module sequencer_tb;

    localparam real PERIOD = 20.0;
    localparam real FIRST_EDGE = 10.0;
    localparam real HOLD = 1.0;
    localparam real SETUP = 4.0;
    localparam real CLOCK_STOP = 2000.0;
    localparam real TIMEOUT = 100000.0;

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

    // clock
    // 50 MHz, first rising edge at 10 ns. Setting clock_held keeps CLK low in whole periods.
    logic clock_held;

    initial begin
        clk = 1'b0;
        clock_held = 1'b0;
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
            while (clock_held) #(PERIOD);
        end
    end

    // failures
    integer failures;
    integer checks;
    string  step;

    task automatic fail(input string message);
        failures = failures + 1;
        $display("sequencer_tb: %0.1f ns, %s: %s", $realtime, step, message);
    endtask

    task automatic check_bit(input string name, input logic value, input logic expected);
        checks = checks + 1;
        if (value !== expected)
            fail($sformatf("%s is %b, expected %b", name, value, expected));
    endtask

    task automatic check_word(input string name, input logic [15:0] value, input logic [15:0] expected);
        checks = checks + 1;
        if (value !== expected)
            fail($sformatf("%s is %h, expected %h", name, value, expected));
    endtask

    // reference
    typedef enum {AWAKE, ENTERING, CLAMPED, ASLEEP, WAKING} phase_t;

    phase_t      phase;
    logic [15:0] reference [0:15];
    logic [15:0] q_expected;
    logic        q_promised;
    logic        read_in_flight;
    real         edge_time;
    real         reset_time;

    // latched outputs as they must stand through the high half
    logic        edge_checked;
    logic        taken;
    logic        taken_write;
    logic [3:0]  held_a;
    logic [15:0] held_d;

    always @(posedge clk) begin
        edge_time = $realtime;
        edge_checked = rstn === 1'b1;
        if (rstn === 1'b1) begin
            taken = phase == AWAKE && !cen;
            taken_write = taken && !wen;
            if (phase == AWAKE) begin
                held_a = a;
                held_d = d;
            end

            if (phase == AWAKE && !cen) begin
                if (!wen) begin
                    reference[a] = d;
                end else begin
                    q_expected = reference[a];
                    q_promised = 1'b1;
                    read_in_flight = 1'b1;
                end
            end

            case (phase)
                AWAKE:    if (sleep) phase = ENTERING;
                ENTERING: if (sleep) phase = CLAMPED; else phase = AWAKE;
                CLAMPED:  if (sleep) phase = ASLEEP; else phase = AWAKE;
                ASLEEP:   if (!sleep) phase = WAKING;
                WAKING:   if (sleep) phase = CLAMPED; else phase = AWAKE;
            endcase
        end
    end

    always @(negedge rstn) begin
        reset_time = $realtime;
        phase = ASLEEP;
        held_a = '0;
        held_d = '0;
    end

    // checks at every falling edge
    // The datasheet leaves the clamps open while waking, so they are only checked in the other
    // phases.
    always @(negedge clk) begin
        check_bit("READY", ready, phase == AWAKE);
        if (phase != WAKING) begin
            check_bit("clamps", dut.clamp, phase == CLAMPED || phase == ASLEEP);
            check_bit("isolation", dut.iso, phase == CLAMPED || phase == ASLEEP);
        end
        check_bit("header off", dut.hdrn, phase == ASLEEP);

        if (q_promised) begin
            checks = checks + 1;
            if (q !== q_expected)
                fail($sformatf("Q is %h, expected %h", q, q_expected));
        end
        read_in_flight = 1'b0;
    end

    // latches in the high half
    // Checked after the decoys, just before the falling edge opens the latches again.
    always @(posedge clk) begin
        #(PERIOD / 2 - HOLD);
        if (edge_checked && rstn === 1'b1) begin
            check_bit("EN", dut.en, taken);
            check_bit("WE", dut.we, taken_write);
            check_bit("RD", dut.rd, taken && !taken_write);
            check_word("latched A", {12'd0, dut.a_q}, {12'd0, held_a});
            check_word("latched D", dut.d_q, held_d);
        end
    end

    // latches in the low half
    // Awake, they follow the pins, first the decoys and then the values of the next access.
    // Otherwise they hold what the last edge in RUN took, and EN, WE and RD are low.
    task automatic check_latches;
        if (rstn !== 1'b1) return;
        if (phase == AWAKE) begin
            check_bit("EN", dut.en, !cen);
            check_bit("WE", dut.we, !cen && !wen);
            check_bit("RD", dut.rd, !cen && wen);
            check_word("latched A", {12'd0, dut.a_q}, {12'd0, a});
            check_word("latched D", dut.d_q, d);
        end else begin
            check_bit("EN", dut.en, 1'b0);
            check_bit("WE", dut.we, 1'b0);
            check_bit("RD", dut.rd, 1'b0);
            check_word("latched A", {12'd0, dut.a_q}, {12'd0, held_a});
            check_word("latched D", dut.d_q, held_d);
        end
    endtask

    always @(negedge clk) begin
        #(HOLD);
        check_latches();
        #(PERIOD / 2 - HOLD - SETUP / 2);
        check_latches();
    end

    // unexpected changes
    always @(q)
        if ($realtime > 0.0 && !read_in_flight)
            fail($sformatf("Q moved to %h with no read in flight", q));

    always @(ready)
        if ($realtime > 0.0 && $realtime != edge_time && $realtime != reset_time)
            fail($sformatf("READY moved to %b away from a rising edge", ready));

    always @(dut.a_q or dut.d_q)
        if (rstn === 1'b1) begin
            if (clk !== 1'b0)
                fail("latched A or D moved while CLK is high");
            else if (phase != AWAKE)
                fail("latched A or D moved while the macro is not awake");
        end

    always @(dut.en or dut.we or dut.rd)
        if (rstn === 1'b1) begin
            if (clk !== 1'b0)
                fail("EN, WE or RD moved while CLK is high");
            else if (phase != AWAKE && (dut.en || dut.we || dut.rd))
                fail("EN, WE or RD rose while the macro is not awake");
        end

    // stimulus
    // Every access is set up SETUP before the rising edge that takes it. HOLD after each rising
    // edge, decoys replace A, D, WEN and CEN, so the latches see other values through most of the
    // low half, as in the transistor benches.
    logic   pending;
    integer seed;

    task automatic scramble;
        cen = $random(seed);
        wen = $random(seed);
        a   = $random(seed);
        d   = $random(seed);
    endtask

    always @(posedge clk) begin
        #(HOLD);
        scramble();
    end

    task automatic present(input logic enable_n, input logic write_n, input logic [3:0] address,
                           input logic [15:0] data, input logic sleep_request);
        if (pending) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 2 - SETUP);
        cen     = enable_n;
        wen     = write_n;
        a       = address;
        d       = data;
        sleep   = sleep_request;
        pending = 1'b1;
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        present(1'b0, 1'b0, address, data, 1'b0);
    endtask

    task automatic read(input logic [3:0] address);
        present(1'b0, 1'b1, address, $random(seed), 1'b0);
    endtask

    // CEN high with a write on the other pins, so nothing may change
    task automatic idle(input integer cycles);
        repeat (cycles) present(1'b1, 1'b0, $random(seed), $random(seed), 1'b0);
    endtask

    // an access of any kind while READY is low, which must be ignored
    task automatic stray(input logic sleep_request);
        present(1'b0, $random(seed), $random(seed), $random(seed), sleep_request);
    endtask

    task automatic read_all;
        for (int word = 0; word < 16; word++) read(word);
    endtask

    // Reset is asserted and released a quarter period after a rising edge, away from both edges.
    task automatic pulse_reset(input integer cycles);
        if (pending) @(posedge clk);
        pending = 1'b0;
        #(PERIOD / 4);
        rstn = 1'b0;
        repeat (cycles) @(posedge clk);
        #(PERIOD / 4);
        rstn = 1'b1;
    endtask

    // sequences
    initial begin
        rstn = 1'b0;
        cen = 1'b1;
        wen = 1'b1;
        a = '0;
        d = '0;
        sleep = 1'b0;
        pending = 1'b0;
        seed = 1;
        phase = ASLEEP;
        q_expected = 'x;
        q_promised = 1'b0;
        read_in_flight = 1'b0;
        edge_time = -1.0;
        reset_time = 0.0;
        edge_checked = 1'b0;
        taken = 1'b0;
        taken_write = 1'b0;
        held_a = '0;
        held_d = '0;
        failures = 0;
        checks = 0;

        step = "power-up";
        #(PERIOD + PERIOD / 4);
        rstn = 1'b1;
        stray(1'b0);

        step = "checkerboard";
        for (int word = 0; word < 16; word++) write(word, word[0] ? 16'h5555 : 16'hAAAA);
        read_all();

        step = "inverse checkerboard";
        for (int word = 0; word < 16; word++) write(word, word[0] ? 16'hAAAA : 16'h5555);
        read_all();

        step = "address pattern";
        for (int word = 0; word < 16; word++) write(word, {word[3:0], ~word[3:0], word[3:0], ~word[3:0]});
        for (int word = 15; word >= 0; word--) read(word);

        step = "read after write";
        write(4'd6, 16'h1234);
        read(4'd6);
        write(4'd6, 16'hEDCB);
        read(4'd6);
        read(4'd6);
        write(4'd6, 16'h0F0F);
        write(4'd9, 16'hF00F);
        read(4'd9);
        read(4'd6);

        // word 5 differs from word 0, so a read taken with CEN high would move Q
        step = "CEN high";
        read(4'd0);
        present(1'b1, 1'b0, 4'd0, ~reference[0], 1'b0);
        present(1'b1, 1'b1, 4'd5, 16'h0000, 1'b0);
        idle(4);
        read(4'd0);
        read(4'd5);

        step = "write at the sleep edge";
        present(1'b0, 1'b0, 4'd7, 16'hC3A5, 1'b1);
        repeat (4) stray(1'b1);
        repeat (2) stray(1'b0);
        read(4'd7);

        step = "read at the sleep edge";
        present(1'b0, 1'b1, 4'd9, 16'h0000, 1'b1);
        repeat (4) stray(1'b1);
        repeat (2) stray(1'b0);
        idle(2);
        read(4'd10);

        step = "one-cycle sleep pulse";
        present(1'b0, 1'b0, 4'd11, 16'h9669, 1'b1);
        stray(1'b0);
        read(4'd11);
        present(1'b0, 1'b1, 4'd12, 16'h0000, 1'b1);
        stray(1'b0);
        idle(1);
        read(4'd6);

        step = "two-cycle sleep pulse";
        present(1'b0, 1'b1, 4'd11, 16'h0000, 1'b1);
        stray(1'b1);
        stray(1'b0);
        read(4'd12);
        present(1'b0, 1'b0, 4'd13, 16'h6996, 1'b1);
        stray(1'b1);
        stray(1'b0);
        read(4'd13);

        step = "long sleep";
        present(1'b1, 1'b1, 4'd0, 16'h0000, 1'b1);
        repeat (40) stray(1'b1);
        clock_held = 1'b1;
        repeat (8) begin
            #(CLOCK_STOP / 8);
            scramble();
        end
        clock_held = 1'b0;
        repeat (10) stray(1'b1);
        repeat (2) stray(1'b0);
        read_all();

        step = "reset while asleep";
        read(4'd3);
        present(1'b1, 1'b1, 4'd0, 16'h0000, 1'b1);
        repeat (3) stray(1'b1);
        pulse_reset(3);
        repeat (3) stray(1'b1);
        repeat (2) stray(1'b0);
        read_all();

        step = "reset while awake";
        read(4'd4);
        idle(2);
        pulse_reset(3);
        stray(1'b0);
        read_all();

        step = "random data";
        for (int word = 0; word < 16; word++) write(word, $random(seed));
        read_all();
        for (int word = 0; word < 16; word += 2) begin
            write(word, $random(seed));
            read(word);
        end
        present(1'b0, 1'b1, 4'd2, 16'h0000, 1'b1);
        repeat (3) stray(1'b1);
        repeat (2) stray(1'b0);
        present(1'b0, 1'b0, 4'd1, 16'h3CC3, 1'b1);
        stray(1'b0);
        read(4'd1);

        step = "final read";
        read_all();
        idle(2);
        @(posedge clk);
        @(negedge clk);

        $display("sequencer_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #(TIMEOUT);
        $fatal(1, "sequencer_tb: timed out in step %s", step);
    end

endmodule

`default_nettype wire
