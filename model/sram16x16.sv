// Timed real-number model of the sram16x16 macro, with the pins of the transistor netlist. The
// sequencer inside is the real RTL, so every access, sleep entry and wake follows the same edges.
// The analog blocks become their equations: access is the sum of the read stages, read energy the
// charges of one read times VDD, and the periphery is usable a ramp time after the header turns
// on. Every figure is a plusarg, which the model bench takes from block runs at one corner.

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
    real t_receiver_ns;      // CLK pin to the sequencer's clock
    real t_logic_ns;         // sequencer clock to output
    real t_control_ns;       // window buffer, sequencer output to WLEN
    real t_row_ns;           // WLEN to the selected wordline at 90% of VDDP
    real t_sense_ns;         // wordline at 90%, boost and bitline split, to SAE
    real t_output_ns;        // SAE to the last Q bit at half swing into 50 fF
    real t_ramp_ns;          // header on to the periphery rail settled
    real q_control_pc;       // charges of one read
    real q_periphery_pc;
    real q_array_pc;
    real q_output_pc;
    real i_standby_ua;

    real t_access_ns;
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

        t_access_ns    = t_receiver_ns + t_logic_ns + t_control_ns + t_row_ns + t_sense_ns + t_output_ns;
        read_energy_pj = vdd_v * (q_control_pc + q_periphery_pc + q_array_pc + q_output_pc);
    end

    // sequencer
    logic [3:0]  a_q;
    logic [15:0] d_q;
    logic        wlen;
    logic        pren;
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
        .wlen  (wlen),
        .pren  (pren),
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

    // array and output latch
    // The array sits on VDD and keeps its data through sleep. An access with the periphery down
    // or the clamps on corrupts what it touches, as the silicon would.
    logic [15:0] memory [0:15];
    real energy_pj;
    integer reads;
    integer writes;

    initial begin
        Q         = 'x;
        energy_pj = 0.0;
        reads     = 0;
        writes    = 0;
    end

    always @(posedge wlen) begin
        if (we) begin
            writes = writes + 1;
            memory[a_q] <= (periphery_up() && !clamp) ? d_q : 'x;
        end
        if (rd) begin
            reads = reads + 1;
            energy_pj = energy_pj + read_energy_pj;
            Q <= #(t_access_ns) (periphery_up() && !clamp && !iso) ? memory[a_q] : 'x;
        end
    end

    // supply current while asleep
    real standby_ua;
    assign standby_ua = hdrn ? i_standby_ua : 0.0;

endmodule

`default_nettype wire
