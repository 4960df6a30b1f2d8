// Control sequencer of sram16x16, on the always-on rail. Pass latches, transparent while CLK is low,
// settle the address, data and enables of the next access during the low half and close at the
// rising edge, so the analog control only has to gate its CLK receiver with EN to open the
// wordline window for the high half. A small state machine on the clock runs sleep entry (clamps
// and ISO, then the header off) and the exit back to READY, and the latches hold outside RUN.

`timescale 1ns / 1ps
`default_nettype none

module sram_sequencer (
    input  wire        clk,
    input  wire        rstn,
    input  wire        cen,
    input  wire        wen,
    input  wire [3:0]  a,
    input  wire [15:0] d,
    input  wire        sleep,
    output logic [3:0]  a_q,
    output logic [15:0] d_q,
    output logic       en,
    output logic       we,
    output logic       rd,
    output logic       clamp,
    output logic       iso,
    output logic       hdrn,
    output logic       ready
);

    typedef enum logic [2:0] {
        RUN     = 3'd0,
        ENTER   = 3'd1,
        CLAMPED = 3'd2,
        ASLEEP  = 3'd3,
        WAKE    = 3'd4
    } state_t;

    state_t state;
    state_t state_next;

    // sleep state machine
    // A sleep request seen in WAKE returns to CLAMPED instead of RUN. The clamps and ISO stay on
    // through the turn-around, and the entry then continues or cancels as usual.
    always_comb begin
        state_next = state;
        case (state)
            RUN:     if (sleep) state_next = ENTER;
            ENTER:   if (sleep) state_next = CLAMPED; else state_next = RUN;
            CLAMPED: if (sleep) state_next = ASLEEP; else state_next = RUN;
            ASLEEP:  if (!sleep) state_next = WAKE;
            WAKE:    if (sleep) state_next = CLAMPED; else state_next = RUN;
            default: state_next = ASLEEP;
        endcase
    end

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            state <= ASLEEP;
            ready <= 1'b0;
            clamp <= 1'b1;
            iso   <= 1'b1;
            hdrn  <= 1'b1;
        end else begin
            state <= state_next;
            ready <= (state_next == RUN);
            clamp <= (state_next == CLAMPED) || (state_next == ASLEEP) || (state_next == WAKE);
            iso   <= (state_next == CLAMPED) || (state_next == ASLEEP) || (state_next == WAKE);
            hdrn  <= (state_next == ASLEEP);
        end
    end

    // latch gates
    // READY changes just after the rising edge, while CLK still holds every latch shut, and is
    // settled long before the falling edge, so the gated latch enable cannot glitch.
    logic clock_low;
    logic pass_open;

    assign clock_low = !clk;
    assign pass_open = clock_low && ready;

    // address and data
    always_latch begin
        if (!rstn) begin
            a_q = '0;
            d_q = '0;
        end else if (pass_open) begin
            a_q = a;
            d_q = d;
        end
    end

    // access enables
    // These latches open in every low half, so that EN, WE and RD fall after an access taken at
    // the sleep edge. READY gates CEN and WEN on their way in instead.
    always_latch begin
        if (!rstn) begin
            en = 1'b0;
            we = 1'b0;
            rd = 1'b0;
        end else if (clock_low) begin
            en = ready && !cen;
            we = ready && !cen && !wen;
            rd = ready && !cen && wen;
        end
    end

endmodule

`default_nettype wire
