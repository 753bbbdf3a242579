`timescale 1ns / 1ps

module visnel_seq_reset_tb;

    localparam real PERIOD_NS = 250.0;  // 4 MHz bench clock
    localparam int WAKE_CYCLES = 31;    // synchroniser, RESET and SETTLE

    // Nothing in the sequencer has an initial value. The RTL's variables and
    // the netlist's flip-flop and latch primitives both start at X in Icarus.
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b1;
    logic clock_run = 1'b0;
    wire en_bias, vcm_track, en_amp, fb_short, ready;
    wire [4:0] outputs = {ready, fb_short, en_amp, vcm_track, en_bias};
    string names [5] = '{"en_bias", "vcm_track", "en_amp", "fb_short", "ready"};

    visnel_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .en_bias(en_bias),
        .vcm_track(vcm_track),
        .en_amp(en_amp),
        .fb_short(fb_short),
        .ready(ready)
    );

    always begin
        #(PERIOD_NS / 2);
        if (clock_run) clk = ~clk;
    end

    // UNKNOWN OUTPUTS
    // Every output is looked at on each change and every 10 ns from
    // the release of rst_n, and each is counted once.
    bit released = 1'b0;
    logic [4:0] unknown = '0;
    realtime release_time;

    task automatic look;
        for (int i = 0; i < 5; i++) begin
            if (!unknown[i] && $isunknown(outputs[i])) begin
                unknown[i] = 1'b1;
                $display("UNKNOWN %s is %b at %0.3f us, %0.3f us after rst_n rose",
                         names[i], outputs[i], $realtime / 1000.0, ($realtime - release_time) / 1000.0);
            end
        end
    endtask

    always @(outputs) if (released) look();
    always #10 if (released) look();

    task automatic sleep_at(input int edges, input real offset_ns);
        repeat (edges) @(posedge clk);
        #(offset_ns);
        en = 1'b0;
    endtask

    task automatic wake_at(input real offset_ns);
        @(posedge clk);
        #(offset_ns);
        en = 1'b1;
    endtask

    int start_unknown = 0;

    initial begin
        // The clock starts with rst_n, because the RTL's case default would
        // otherwise load IDLE from an unknown phase on the first edge.
        #(2 * PERIOD_NS);
        for (int i = 0; i < 5; i++) if ($isunknown(outputs[i])) start_unknown++;
        rst_n = 1'b0;
        clock_run = 1'b1;
        repeat (4) @(posedge clk);
        #60;
        rst_n = 1'b1;
        release_time = $realtime;
        released = 1'b1;
        look();

        // first wake straight out of reset, then wakes cut short in each phase
        sleep_at(WAKE_CYCLES + 5, 40.0);
        wake_at(60.0);
        sleep_at(1, 40.0);
        wake_at(60.0);
        sleep_at(5, 170.0);
        wake_at(60.0);
        sleep_at(18, 40.0);
        wake_at(60.0);
        sleep_at(26, 170.0);
        wake_at(60.0);
        sleep_at(WAKE_CYCLES + 5, 40.0);

        // request on a clock edge
        wake_at(PERIOD_NS);
        sleep_at(WAKE_CYCLES + 5, 40.0);

        // sleep with the clock stopped
        wake_at(60.0);
        repeat (WAKE_CYCLES + 5) @(posedge clk);
        #10;
        clock_run = 1'b0;
        #300;
        en = 1'b0;
        #2000;
        en = 1'b1;
        #1000;
        clock_run = 1'b1;
        sleep_at(WAKE_CYCLES + 5, 170.0);
        repeat (3) @(posedge clk);

        $display("SEQRESET outputs 5 unknown %0d start_unknown %0d", $countones(unknown), start_unknown);
        $finish;
    end

endmodule
