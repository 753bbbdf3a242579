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
    // Each phase is the set of flags that it raises, so released and the
    // ready flag are flip-flops and never glitch while the phase changes.
    typedef enum logic [2:0] {
        IDLE   = 3'b000,
        RESET  = 3'b001,  // amplifier on
        SETTLE = 3'b011,  // released
        READY  = 3'b111   // released, ready
    } phase_t;

    phase_t phase, phase_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic [1:0] en_sync;
    logic [1:0] bias_sync;
    logic bias_running;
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
    // The clock runs from the wake request until ready, and again in READY
    // while the reference is down. bias_ok enters the gate unsynchronised,
    // because its synchronised copy moves only on a gated edge and would keep
    // the clock stopped in READY for good. The clock also runs until both
    // synchroniser stages are high again, so a low that has been sampled
    // always reaches the phase. The latch passes the enable only while clk is
    // low. A bias_ok change at a rising edge can still leave the latch slow to
    // resolve, but in READY with the synchroniser high every flip-flop except
    // the first synchroniser stage has D equal to Q.
    assign bias_running = bias_ok & bias_sync[0] & bias_sync[1];
    assign clock_on     = en & ((phase != READY) | ~bias_running);

    always_latch begin
        if (!clk) clock_on_latched = clock_on;
    end

    assign gated_clk = clk & clock_on_latched;

    // SYNCHRONISERS
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            en_sync   <= 2'b00;
            bias_sync <= 2'b00;
        end else begin
            en_sync   <= {en_sync[0], en};
            bias_sync <= {bias_sync[0], bias_ok};
        end
    end

    // NEXT PHASE
    // The count runs from en alone. A reference that is still down when it
    // runs out holds RESET with the count at zero, and a reference lost in
    // SETTLE or READY sends the phase back to IDLE, so the wake repeats.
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
                if (count != 0) count_next = count - 1'b1;
                else if (bias_sync[1]) begin
                    phase_next = SETTLE;
                    count_next = COUNT_WIDTH'(SETTLE_CYCLES - 1);
                end
            SETTLE:
                if (!bias_sync[1]) begin
                    phase_next = IDLE;
                    count_next = '0;
                end else if (count == 0) phase_next = READY;
                else count_next = count - 1'b1;
            READY:
                if (!bias_sync[1]) phase_next = IDLE;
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
    // flip-flop clear later. No output glitches while en, rst_n and bias_ok
    // are steady, since each is a flip-flop or one gate with at most one
    // clocked input.
    // ready is gated by bias_running, so it falls with bias_ok whatever the
    // flip-flops hold, as after a power-on with rst_n tied high. It rises
    // again only once both synchroniser stages are high, and after a low that
    // the synchroniser sampled, the edge that raises the second stage again
    // is never earlier than the one that takes the phase out of READY. ready
    // then stays low until the repeated wake reaches READY.
    // A fall of en or rst_n shortly after a clock edge can still leave a
    // runt. en_amp and ready rise on an edge and fb_short falls on one, and
    // each must return as en falls, so a fall t after that edge gives a
    // pulse of about t. Any line that both follows a clock edge and must
    // follow en's fall at once does this, whatever gates build it, and only
    // a delayed shutdown or a clock after en falls would remove it. The runt
    // ends in an ordinary sleep, with the amplifier off and the short closed
    // as the bias falls, and a runt on ready belongs to a request already
    // ended.
    assign released  = phase[1];
    assign en_bias   = clear_n;
    assign en_amp    = phase[0];
    assign vcm_track = clear_n & ~released;
    assign fb_short  = ~(clear_n & released);
    assign ready     = phase[2] & bias_running;

endmodule
