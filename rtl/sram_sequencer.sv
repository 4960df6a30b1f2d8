// Control sequencer of sram16x16, on the always-on rail. An access taken at a rising edge opens the
// wordline window WLEN for the high half of the clock and holds WE or RD until the next rising
// edge. A small state machine on the free clock runs sleep entry (clamps and ISO, then the header
// off) and the exit back to READY, and gates the clock of the access logic while asleep.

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
    output logic       wlen,
    output logic       pren,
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

    // clock gate
    // The access logic clocks in RUN and in ENTER, so the edge after the last access still
    // clears WE and RD before the clock stops.
    logic clock_enable;
    logic enable_latched;
    logic gated_clk;

    assign clock_enable = (state == RUN) || (state == ENTER);

    always_latch begin
        if (!clk) enable_latched = clock_enable;
    end

    assign gated_clk = clk & enable_latched;

    // access registers
    logic take;
    logic window_rise;
    logic window_fall;

    assign take = ready && !cen;

    always_ff @(posedge gated_clk or negedge rstn) begin
        if (!rstn) begin
            a_q         <= '0;
            d_q         <= '0;
            we          <= 1'b0;
            rd          <= 1'b0;
            window_rise <= 1'b0;
        end else begin
            we <= take && !wen;
            rd <= take && wen;
            if (take) begin
                a_q         <= a;
                d_q         <= d;
                window_rise <= !window_rise;
            end
        end
    end

    always_ff @(negedge gated_clk or negedge rstn) begin
        if (!rstn) window_fall <= 1'b0;
        else       window_fall <= window_rise;
    end

    // wordline window
    // Only one of the two toggles moves at a time, so the XOR output is glitch-free. PREN is
    // released for exactly the window, and being active low it carries the same level as WLEN.
    assign wlen = window_rise ^ window_fall;
    assign pren = window_rise ^ window_fall;

endmodule

`default_nettype wire
