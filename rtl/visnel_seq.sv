// Wake-up sequencer that enables the Visnel bias and amplifier, releases the feedback node and asserts ready.
module visnel_seq #(
    parameter int unsigned RESET_CYCLES  = 17,  // lines tracked, feedback node shorted
    parameter int unsigned SETTLE_CYCLES = 12   // released, output settling
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,         // asynchronous wake request
    input  logic bias_ok,    // reference running, asynchronous
    output logic en_bias,
    output logic vcm_track,
    output logic en_amp,
    output logic fb_short,
    output logic ready
);

    localparam int unsigned COUNT_WIDTH = 5;

    // PHASES
    // Each phase is the set of flags that it raises, so released and ready
    // are flip-flops and never glitch while the phase changes.
    typedef enum logic [2:0] {
        IDLE   = 3'b000,
        RESET  = 3'b001,  // amplifier on
        SETTLE = 3'b011,  // released
        READY  = 3'b111   // released, ready
    } phase_t;

    phase_t phase, phase_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic [1:0] en_sync;
    logic clear_n;
    logic released;
    logic clock_on;
    logic clock_on_latched;
    logic gated_clk;

    // CLEAR
    // en low clears every flip-flop at once, so a sleep with the clock
    // stopped still starts the next wake from IDLE.
    assign clear_n = rst_n & en;

    // CLOCK GATE
    // The clock runs only from the wake request until ready, so the
    // flip-flops are quiet through power-down and while the output is used.
    assign clock_on = en & (phase != READY);

    always_latch begin
        if (!clk) clock_on_latched = clock_on;
    end

    assign gated_clk = clk & clock_on_latched;

    // SYNCHRONISER
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) en_sync <= 2'b00;
        else          en_sync <= {en_sync[0], en};
    end

    // NEXT PHASE
    always_comb begin
        phase_next = phase;
        count_next = count;
        case (phase)
            IDLE:
                if (en_sync[1]) begin
                    phase_next = RESET;
                    count_next = COUNT_WIDTH'(RESET_CYCLES - 1);
                end
            RESET:
                if (count == 0) begin
                    phase_next = SETTLE;
                    count_next = COUNT_WIDTH'(SETTLE_CYCLES - 1);
                end else count_next = count - 1'b1;
            SETTLE:
                if (count == 0) phase_next = READY;
                else count_next = count - 1'b1;
            READY:
                phase_next = READY;
            default: begin
                phase_next = IDLE;
                count_next = '0;
            end
        endcase
    end

    // PHASE AND COUNT
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            phase <= IDLE;
            count <= '0;
        end else begin
            phase <= phase_next;
            count <= count_next;
        end
    end

    // OUTPUTS
    // The reference needs no clock, so the bias follows the wake request
    // without the synchroniser and the held lines track from en. fb_short
    // takes clear_n too, so it closes as the bias falls rather than a
    // flip-flop clear later. The three combinational outputs cannot glitch.
    // clear_n is one gate of two inputs and rst_n is static. While clear_n
    // rises, released is held low by the clear. While released rises,
    // clear_n is steady. When clear_n falls, released can fall only after it,
    // through a flip-flop's clear.
    assign released  = phase[1];
    assign en_bias   = clear_n;
    assign en_amp    = phase[0];
    assign vcm_track = clear_n & ~released;
    assign fb_short  = ~(clear_n & released);
    assign ready     = phase[2];

endmodule
