// Sequencer copy whose ready flag is a register without reset, to be caught by the reset test.
module visnel_seq #(
    parameter int unsigned BIAS_CYCLES   = 12,  // reference start and vcm charge
    parameter int unsigned RESET_CYCLES  = 16,  // feedback node shorted
    parameter int unsigned SETTLE_CYCLES = 18   // released, output settling
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,         // asynchronous wake request
    output logic en_bias,
    output logic vcm_track,
    output logic en_amp,
    output logic fb_short,
    output logic ready
);

    localparam int unsigned COUNT_WIDTH = 5;

    // PHASES
    // Each phase is the set of output flags that it drives, so every output
    // comes straight from a flip-flop and never glitches while the phase
    // changes.
    typedef enum logic [4:0] {
        IDLE   = 5'b00000,
        BIAS   = 5'b00011,  // en_bias, vcm_track
        RESET  = 5'b00111,  // en_bias, vcm_track, en_amp
        SETTLE = 5'b01101,  // en_bias, en_amp, released
        READY  = 5'b11101   // en_bias, en_amp, released, ready
    } phase_t;

    phase_t phase, phase_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic [1:0] en_sync;
    logic clear_n;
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
                    phase_next = BIAS;
                    count_next = COUNT_WIDTH'(BIAS_CYCLES - 1);
                end
            BIAS:
                if (count == 0) begin
                    phase_next = RESET;
                    count_next = COUNT_WIDTH'(RESET_CYCLES - 1);
                end else count_next = count - 1'b1;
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

    // READY FLAG
    // Loaded only once en has passed the synchroniser, so it keeps its
    // power-up value through rst_n and for two clocks after.
    logic ready_flag;

    always_ff @(posedge gated_clk) begin
        if (en_sync[1]) ready_flag <= phase_next[4];
    end

    // OUTPUTS
    // fb_short is high whenever the amplifier is not released, sleep included.
    assign en_bias   = phase[0];
    assign vcm_track = phase[1];
    assign en_amp    = phase[2];
    assign fb_short  = ~phase[3];
    assign ready     = ready_flag;

endmodule
