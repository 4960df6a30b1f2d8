// Timed real-number model of the sram16x16 macro, with the pins of the transistor netlist. The
// sequencer inside is the real RTL, so every access, sleep entry and wake follows the same edges,
// and the wordline window is CLK gated by EN as in the analog control. The analog blocks become
// their equations: access is the sum of the read stages, read energy the charges of one read
// times VDD, and the periphery is usable a ramp time after the header turns on. Every figure is a
// plusarg, which the model bench takes from block runs at one corner.

`timescale 1ns / 1ps
`default_nettype none

module sram16x16 (
    input  wire        CLK,
    input  wire        CEN,
    input  wire        WEN,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    input  wire        SLEEP,
    input  wire        RSTN,
    output logic [15:0] Q,
    output wire        READY
);

    // corner figures
    real vdd_v;
    real t_receiver_ns;      // CLK pin to the window gate
    real t_logic_ns;         // sequencer latch, input pin to output
    real t_control_ns;       // window gate to WLEN
    real t_row_ns;           // WLEN to the selected wordline at 90% of VDDP
    real t_sense_ns;         // wordline at 90% to SAE, the split and the replica trip
    real t_output_ns;        // SAE to the last Q bit at half swing into 50 fF
    real t_ramp_ns;          // header on to the periphery rail settled
    real q_control_pc;       // charges of one read
    real q_periphery_pc;
    real q_array_pc;
    real q_output_pc;
    real i_standby_ua;

    real t_access_ns;
    real setup_ns;
    real read_energy_pj;

    function automatic real figure(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "sram16x16 model: plusarg +%s is missing", name);
        return value;
    endfunction

    initial begin
        vdd_v          = figure("vdd_v");
        t_receiver_ns  = figure("t_receiver_ns");
        t_logic_ns     = figure("t_logic_ns");
        t_control_ns   = figure("t_control_ns");
        t_row_ns       = figure("t_row_ns");
        t_sense_ns     = figure("t_sense_ns");
        t_output_ns    = figure("t_output_ns");
        t_ramp_ns      = figure("t_ramp_ns");
        q_control_pc   = figure("q_control_pc");
        q_periphery_pc = figure("q_periphery_pc");
        q_array_pc     = figure("q_array_pc");
        q_output_pc    = figure("q_output_pc");
        i_standby_ua   = figure("i_standby_ua");

        t_access_ns    = t_receiver_ns + t_control_ns + t_row_ns + t_sense_ns + t_output_ns;
        setup_ns       = t_logic_ns + t_control_ns;
        read_energy_pj = vdd_v * (q_control_pc + q_periphery_pc + q_array_pc + q_output_pc);
    end

    // sequencer
    logic [3:0]  a_q;
    logic [15:0] d_q;
    logic        en;
    logic        we;
    logic        rd;
    logic        clamp;
    logic        iso;
    logic        hdrn;

    sram_sequencer sequencer (
        .clk   (CLK),
        .rstn  (RSTN),
        .cen   (CEN),
        .wen   (WEN),
        .a     (A),
        .d     (D),
        .sleep (SLEEP),
        .a_q   (a_q),
        .d_q   (d_q),
        .en    (en),
        .we    (we),
        .rd    (rd),
        .clamp (clamp),
        .iso   (iso),
        .hdrn  (hdrn),
        .ready (READY)
    );

    // periphery rail
    // The rail collapses as soon as the header turns off and is usable t_ramp_ns after it turns
    // on, so an access is judged against the time since the header last turned on.
    real header_on_time;

    initial header_on_time = 0.0;

    always @(negedge hdrn) header_on_time = $realtime;

    function automatic logic periphery_up();
        return hdrn === 1'b0 && $realtime - header_on_time >= t_ramp_ns;
    endfunction

    // setup
    // Every pin remembers when it last moved while the latches were open. A pin that moved less
    // than setup_ns before the rising edge may still be on its way through the latch and the
    // window gate as the wordline opens, so the access reads or writes 'x wherever that pin
    // reaches, as the silicon would misbehave.
    logic        latches_open;
    logic [3:0]  a_seen;
    logic [15:0] d_seen;
    logic        cen_seen;
    logic        wen_seen;
    real         a_moved [0:3];
    real         d_moved [0:15];
    real         cen_moved;
    real         wen_moved;

    assign latches_open = !CLK && READY;

    initial begin
        for (int bit_index = 0; bit_index < 4; bit_index++) a_moved[bit_index] = -1.0e9;
        for (int bit_index = 0; bit_index < 16; bit_index++) d_moved[bit_index] = -1.0e9;
        cen_moved = -1.0e9;
        wen_moved = -1.0e9;
    end

    always @(A) begin
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (latches_open && A[bit_index] !== a_seen[bit_index]) a_moved[bit_index] = $realtime;
        a_seen = A;
    end

    always @(D) begin
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (latches_open && D[bit_index] !== d_seen[bit_index]) d_moved[bit_index] = $realtime;
        d_seen = D;
    end

    always @(CEN) begin
        if (latches_open && CEN !== cen_seen) cen_moved = $realtime;
        cen_seen = CEN;
    end

    always @(WEN) begin
        if (latches_open && WEN !== wen_seen) wen_moved = $realtime;
        wen_seen = WEN;
    end

    function automatic logic late(input real moved);
        return $realtime - moved < setup_ns;
    endfunction

    function automatic logic [3:0] address_late();
        for (int bit_index = 0; bit_index < 4; bit_index++) address_late[bit_index] = late(a_moved[bit_index]);
    endfunction

    function automatic logic [15:0] data_settled();
        data_settled = d_q;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (late(d_moved[bit_index])) data_settled[bit_index] = 1'bx;
    endfunction

    // array and output latch
    // The array sits on VDD and keeps its data through sleep. An access with the periphery down
    // or the clamps on corrupts what it touches, as the silicon would. A late address bit leaves
    // every word that it may select unknown.
    logic        window;
    logic [15:0] memory [0:15];
    real energy_pj;
    integer reads;
    integer writes;

    assign window = CLK && en;

    initial begin
        Q         = 'x;
        energy_pj = 0.0;
        reads     = 0;
        writes    = 0;
    end

    task automatic store(input logic [3:0] address_unknown, input logic [15:0] data);
        for (int word = 0; word < 16; word++)
            if (((word[3:0] ^ a_q) & ~address_unknown) == 4'd0)
                memory[word] <= (address_unknown == 4'd0) ? data : 'x;
    endtask

    always @(posedge window) begin : access
        logic control_late;

        control_late = late(cen_moved) || late(wen_moved);
        if (we) writes = writes + 1;
        if (rd) begin
            reads = reads + 1;
            energy_pj = energy_pj + read_energy_pj;
        end

        if (we || late(wen_moved))
            store(address_late(), (periphery_up() && !clamp && !control_late) ? data_settled() : 'x);
        if (rd || late(wen_moved))
            Q <= #(t_access_ns) (periphery_up() && !clamp && !iso && !control_late && address_late() == 4'd0)
                ? memory[a_q] : 'x;
    end

    // A late CEN may also open part of a window that EN then declines.
    always @(posedge CLK) begin
        if (READY && !en && late(cen_moved)) begin
            if (!WEN || late(wen_moved)) store(address_late(), 'x);
            if (WEN || late(wen_moved)) Q <= #(t_access_ns) 'x;
        end
    end

    // supply current while asleep
    real standby_ua;
    assign standby_ua = hdrn ? i_standby_ua : 0.0;

endmodule

`default_nettype wire
