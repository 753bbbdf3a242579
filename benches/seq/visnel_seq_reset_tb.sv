`timescale 1ns / 1ps

module visnel_seq_reset_tb;

    localparam real PERIOD_NS = 250.0;  // 4 MHz bench clock
    localparam int WAKE_CYCLES = 31;    // synchroniser, RESET and SETTLE
    localparam real BIAS_DELAY_NS = 600.0;

    // Nothing in the sequencer has an initial value. The RTL's variables and
    // the netlist's flip-flop and latch primitives both start at X in Icarus.
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b1;
    logic clock_run = 1'b0;
    logic bias_ok;
    string bias_level;
    wire en_bias, vcm_track, en_amp, fb_short, ready;
    wire [4:0] outputs = {ready, fb_short, en_amp, vcm_track, en_bias};
    string names [5] = '{"en_bias", "vcm_track", "en_amp", "fb_short", "ready"};

    visnel_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .bias_ok(bias_ok),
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
                $display("UNKNOWN %s is %b at %0.3f us, %0.3f us after rst_n rose, bias_ok %s through reset",
                         names[i], outputs[i], $realtime / 1000.0, ($realtime - release_time) / 1000.0, bias_level);
            end
        end
    endtask

    always @(outputs) if (released) look();
    always #10 if (released) look();

    // BIAS DETECTOR
    // bias_ok holds the level given by +bias_ok (0, 1 or x) through reset.
    // From the release it rises BIAS_DELAY_NS after the request, unless it is
    // already high, and it falls with en.
    realtime request_time;

    initial begin
        if (!$value$plusargs("bias_ok=%s", bias_level))
            $fatal(1, "no +bias_ok=0, 1 or x given");
        if (bias_level == "0") bias_ok = 1'b0;
        else if (bias_level == "1") bias_ok = 1'b1;
        else if (bias_level == "x") bias_ok = 1'bx;
        else $fatal(1, "+bias_ok=%s is not 0, 1 or x", bias_level);
    end

    task automatic bias_start(input realtime start_time);
        #(BIAS_DELAY_NS);
        if (en === 1'b1 && request_time == start_time) bias_ok = 1'b1;
    endtask

    task automatic request(input realtime start_time);
        request_time = start_time;
        fork
            bias_start(start_time);
        join_none
    endtask

    always @(en) begin
        if (released && en === 1'b1) request($realtime);
        else if (released) bias_ok = 1'b0;
    end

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
        request(release_time);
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

        $display("SEQRESET bias_ok %s outputs 5 unknown %0d start_unknown %0d",
                 bias_level, $countones(unknown), start_unknown);
        $finish;
    end

endmodule
