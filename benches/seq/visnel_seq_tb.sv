`timescale 1ns / 1ps

module visnel_seq_tb;

    // BENCH CLOCK AND MODEL COUNTS
    localparam real PERIOD_NS = 250.0;  // 4 MHz bench clock
    localparam real SAMPLE_NS = 100.0;  // output check after each rising edge
    localparam real WINDOW_NS = 2.0;    // en this close to a rising edge may be sampled a clock early or late
    localparam real ASYNC_NS  = 2.0;    // outputs must follow en or rst_n falling within this
    localparam int SYNC_STAGES   = 2;
    localparam int RESET_CYCLES  = 17;
    localparam int SETTLE_CYCLES = 12;
    localparam int WAKE_CYCLES   = SYNC_STAGES + RESET_CYCLES + SETTLE_CYCLES;

    // Output vectors are {ready, fb_short, en_amp, vcm_track, en_bias}.
    // en_bias and vcm_track follow the request while it is synchronised.
    localparam logic [4:0] IDLE_OUT   = 5'b01000;
    localparam logic [4:0] SYNC_OUT   = 5'b01011;
    localparam logic [4:0] RESET_OUT  = 5'b01111;
    localparam logic [4:0] SETTLE_OUT = 5'b00101;
    localparam logic [4:0] READY_OUT  = 5'b10101;

    // rst_n and en start at X and fall at 1 ns, so that the clear is an edge
    // that every flip-flop process is already waiting for.
    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic clock_run = 1'b1;
    wire en_bias, vcm_track, en_amp, fb_short, ready;
    wire [4:0] outputs = {ready, fb_short, en_amp, vcm_track, en_bias};
    wire awake = en & rst_n;

    // DEVICE UNDER TEST
    // The gate netlist has no parameters, so only the RTL is held to the
    // model's counts by name.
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

    // STOPPABLE CLOCK
    // Edges stay on the half-period grid, so a stopped clock holds its level
    // and a restarted one keeps its phase.
    always begin
        #(PERIOD_NS / 2);
        if (clock_run) clk = ~clk;
    end

    // FAILURES
    int checks = 0;
    int failures = 0;
    bit checking = 1'b0;
    string wake_label = "reset";
    int wake_number = 0;

    function automatic string phase_name(input logic [4:0] value);
        case (value)
            IDLE_OUT:   return "IDLE";
            SYNC_OUT:   return "SYNC";
            RESET_OUT:  return "RESET";
            SETTLE_OUT: return "SETTLE";
            READY_OUT:  return "READY";
            default:    return "no phase";
        endcase
    endfunction

    function automatic string describe(input logic [4:0] value);
        return $sformatf("%s (en_bias %b vcm_track %b en_amp %b fb_short %b ready %b)",
                         phase_name(value), value[0], value[1], value[2], value[3], value[4]);
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f us, wake %0d (%s): %s", $realtime / 1000.0, wake_number, wake_label, message);
    endtask

    // REFERENCE MODEL
    // Rising edges are counted from the wake request, and an edge within the
    // window before it is counted too. The phase follows from the count:
    // edges 1 and 2 load the synchroniser and edge 3 starts RESET. A request
    // within the window of an edge may be taken at the first or the second
    // counted edge, so both stay candidates until the outputs choose one.
    function automatic logic [4:0] model_outputs(input int edges);
        if (edges <= SYNC_STAGES) return SYNC_OUT;
        if (edges <= SYNC_STAGES + RESET_CYCLES) return RESET_OUT;
        if (edges <= WAKE_CYCLES) return SETTLE_OUT;
        return READY_OUT;
    endfunction

    realtime last_clock_rise = -1.0e9;
    realtime last_awake_change = -1.0e9;
    realtime wake_start = 0.0;
    realtime counted_edge = -1.0e9;
    int edge_count = 0;
    logic [1:0] candidates = 2'b01;
    bit wake_failed = 1'b0;
    bit reset_seen = 1'b0;

    task automatic count_edge(input realtime edge_time);
        if (edge_time == counted_edge) return;
        counted_edge = edge_time;
        edge_count++;
        if (edge_count == 1) candidates = (edge_time <= wake_start + WINDOW_NS) ? 2'b11 : 2'b01;
    endtask

    always @(posedge awake) begin
        wake_start = $realtime;
        edge_count = 0;
        counted_edge = -1.0e9;
        candidates = 2'b01;
        wake_failed = 1'b0;
        reset_seen = 1'b0;
        if ($realtime - last_clock_rise <= WINDOW_NS) count_edge(last_clock_rise);
    end

    always @(awake) last_awake_change = $realtime;

    always @(posedge clk) begin
        last_clock_rise = $realtime;
        if (awake === 1'b1) count_edge($realtime);
    end

    // CYCLE CHECK
    task automatic check_cycle;
        logic [4:0] early, late;
        logic [1:0] left;
        if (!checking || $realtime - last_awake_change < WINDOW_NS) return;
        checks++;
        if (awake !== 1'b1) begin
            if (outputs !== IDLE_OUT) fail({"asleep, expected ", describe(IDLE_OUT), ", got ", describe(outputs)});
            return;
        end
        if (outputs === RESET_OUT && !reset_seen) begin
            reset_seen = 1'b1;
            $display("WAKE %0d (%s): RESET from %0.3f clocks after the request",
                     wake_number, wake_label, (last_clock_rise - wake_start) / PERIOD_NS);
        end
        if (wake_failed) return;
        early = model_outputs(edge_count);
        late = model_outputs(edge_count - 1);
        left = candidates;
        if (outputs !== early) left[0] = 1'b0;
        if (outputs !== late) left[1] = 1'b0;
        if (left == 2'b00) begin
            fail($sformatf("%0d rising edges after the wake request, model %s, got %s",
                           edge_count, describe(candidates[0] ? early : late), describe(outputs)));
            wake_failed = 1'b1;
        end
        candidates = left;
    endtask

    always @(posedge clk) begin
        #(SAMPLE_NS);
        check_cycle();
    end

    // FEEDBACK SHORT
    // The outputs are read 10 ps after each change, so that flip-flops
    // switching in one time step do not show a state between phases.
    always @(outputs) begin
        #0.01;
        if (checking) begin
            checks++;
            if (fb_short !== 1'b1 && !(en_bias === 1'b1 && en_amp === 1'b1 && vcm_track === 1'b0))
                fail({"fb_short low while the amplifier is not released, ", describe(outputs)});
        end
    end

    // BIAS ON REQUEST
    // The bias and the tracking must follow the request within ASYNC_NS,
    // before any clock edge can have moved the synchroniser.
    always @(posedge awake) begin
        #(ASYNC_NS);
        if (checking && awake === 1'b1) begin
            checks++;
            if (outputs !== SYNC_OUT)
                fail({"the request did not raise en_bias and vcm_track at once, got ", describe(outputs)});
        end
    end

    // CLOCK GATE
    // The check waits for #0 so that the bench clock's own edge has been
    // recorded when both rise in one time step.
    always @(posedge dut.gated_clk) begin
        #0;
        if (checking) begin
            checks++;
            if (en !== 1'b1) fail("gated clock rose while en is low");
            else if (ready === 1'b1) fail("gated clock rose after ready");
            if (clk !== 1'b1 || $realtime - last_clock_rise > WINDOW_NS)
                fail($sformatf("gated clock rose %0.3f ns after the bench clock's rising edge", $realtime - last_clock_rise));
        end
    end

    // SCENARIO STEPS
    task automatic wake_at(input real offset_ns, input string label);
        @(posedge clk);
        #(PERIOD_NS + offset_ns);
        wake_number++;
        wake_label = label;
        en = 1'b1;
    endtask

    // The fall is checked ASYNC_NS later, with no clock edge in between.
    task automatic fall(input string line, input string phase_meant);
        realtime fall_time;
        if (phase_name(outputs) != phase_meant)
            fail({line, " was to fall in ", phase_meant, " but the outputs show ", describe(outputs)});
        if (line == "rst_n") rst_n = 1'b0;
        else en = 1'b0;
        fall_time = $realtime;
        #(ASYNC_NS);
        checks++;
        if (last_clock_rise > fall_time)
            fail({"a clock edge came before the check of ", line, " falling"});
        if (outputs !== IDLE_OUT)
            fail({line, " fell in ", phase_meant, " and the outputs did not follow at once, got ", describe(outputs)});
    endtask

    task automatic fall_after(input int edges, input real offset_ns, input string phase_meant);
        repeat (edges) @(posedge clk);
        #(offset_ns);
        fall("en", phase_meant);
    endtask

    task automatic sleep_clocks(input int clocks);
        repeat (clocks) @(posedge clk);
    endtask

    // A whole wake from its request to four or five clocks into READY, then three asleep
    task automatic full_wake(input real offset_ns, input string label, input real fall_ns);
        wake_at(offset_ns, label);
        fall_after(WAKE_CYCLES + 6, fall_ns, "READY");
        sleep_clocks(3);
    endtask

    // A wake into READY, then a sleep with the bench clock stopped at either
    // level and a new request before it restarts
    task automatic stopped_clock_wake(input bit stop_low, input string level, input real fall_ns);
        wake_at(60.0, {"clock stopped ", level, " while asleep"});
        repeat (WAKE_CYCLES + 6) @(posedge clk);
        if (stop_low) @(negedge clk);
        #10;
        clock_run = 1'b0;
        #300;
        fall("en", "READY");
        #2000;
        wake_number++;
        wake_label = {"request while the clock is stopped ", level};
        en = 1'b1;
        #1000;
        clock_run = 1'b1;
        fall_after(WAKE_CYCLES + 6, fall_ns, "READY");
        sleep_clocks(3);
    endtask

    // PARAMETERS OF THE RTL
`ifndef NETLIST
    initial begin
        #1;
        checks++;
        if (dut.RESET_CYCLES != RESET_CYCLES || dut.SETTLE_CYCLES != SETTLE_CYCLES)
            fail($sformatf("RTL counts are RESET %0d SETTLE %0d, the model's %0d %0d",
                           dut.RESET_CYCLES, dut.SETTLE_CYCLES, RESET_CYCLES, SETTLE_CYCLES));
    end
`endif

    // SCENARIOS
    real offsets[$];
    real fall_ns;

    initial begin
        // reset with en low, released mid-cycle
        #1;
        rst_n = 1'b0;
        en = 1'b0;
        sleep_clocks(4);
        #60;
        rst_n = 1'b1;
        checking = 1'b1;
        sleep_clocks(3);

        // request at 16 points of the period, then on, beside and near both clock edges
        for (int k = 0; k < 16; k++) offsets.push_back(k * PERIOD_NS / 16);
        offsets.push_back(-1.0);
        offsets.push_back(-0.1);
        offsets.push_back(-0.001);
        offsets.push_back(0.001);
        offsets.push_back(0.1);
        offsets.push_back(1.0);
        offsets.push_back(PERIOD_NS / 2 - 0.1);
        offsets.push_back(PERIOD_NS / 2 + 0.1);
        foreach (offsets[i]) begin
            fall_ns = (i % 2 == 0) ? 40.0 : 170.0;
            full_wake(offsets[i], $sformatf("request %0.3f ns after a rising edge", offsets[i]), fall_ns);
        end

        // en falls in each phase, and the next wake must start from the beginning
        wake_at(60.0, "en falls in the synchroniser");
        fall_after(1, 40.0, "SYNC");
        sleep_clocks(2);
        full_wake(60.0, "wake after a fall in the synchroniser", 40.0);

        wake_at(60.0, "en falls early in RESET");
        fall_after(5, 170.0, "RESET");
        sleep_clocks(2);
        full_wake(60.0, "wake after an early fall in RESET", 40.0);

        wake_at(60.0, "en falls late in RESET");
        fall_after(18, 40.0, "RESET");
        sleep_clocks(2);
        full_wake(60.0, "wake after a fall in RESET", 170.0);

        wake_at(60.0, "en falls in SETTLE");
        fall_after(26, 170.0, "SETTLE");
        sleep_clocks(2);
        full_wake(60.0, "wake after a fall in SETTLE", 40.0);

        wake_at(60.0, "en falls in READY");
        fall_after(WAKE_CYCLES + 2, 40.0, "READY");
        sleep_clocks(2);
        full_wake(60.0, "wake after a fall in READY", 170.0);

        // en low for 20 ns between clock edges, in RESET
        wake_at(60.0, "en low for 20 ns in RESET");
        fall_after(12, 40.0, "RESET");
        #18;
        wake_number++;
        wake_label = "wake straight after 20 ns low in RESET";
        en = 1'b1;
        fall_after(WAKE_CYCLES + 6, 40.0, "READY");
        sleep_clocks(3);

        // rst_n pulsed low in SETTLE restarts the wake
        wake_at(60.0, "rst_n falls in SETTLE");
        repeat (25) @(posedge clk);
        #40;
        fall("rst_n", "SETTLE");
        #28;
        wake_number++;
        wake_label = "wake after rst_n low in SETTLE";
        rst_n = 1'b1;
        fall_after(WAKE_CYCLES + 6, 170.0, "READY");
        sleep_clocks(3);

        // sleep with the bench clock stopped high, then low, request while stopped
        stopped_clock_wake(1'b0, "high", 40.0);
        stopped_clock_wake(1'b1, "low", 170.0);

        $display("SEQBENCH wakes %0d checks %0d failures %0d", wake_number, checks, failures);
        $finish;
    end

endmodule
