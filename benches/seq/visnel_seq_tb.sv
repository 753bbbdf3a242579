`timescale 1ns / 1ps

module visnel_seq_tb;

    // BENCH CLOCK AND MODEL COUNTS
    localparam real PERIOD_NS = 250.0;  // 4 MHz bench clock
    localparam real SAMPLE_NS = 100.0;  // output check after each rising edge
    localparam real WINDOW_NS = 2.0;    // an input this close to a rising edge may be sampled by it or not
    localparam real ASYNC_NS  = 2.0;    // outputs must follow en or rst_n within this
`ifdef NETLIST
    localparam real CLOCK_TO_Q_NS = 1.0;  // UNIT_DELAY of the kit's cell models
`else
    localparam real CLOCK_TO_Q_NS = 0.0;
`endif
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
    localparam logic [4:0] READY_LOW_OUT = 5'b00101;  // ready gated off, so this is SETTLE's vector

    // rst_n and en start at X and fall at 1 ns, so that the clear is an edge
    // that every flip-flop process is already waiting for.
    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic bias_ok = 1'b0;
    logic clock_run = 1'b1;
    wire en_bias, vcm_track, en_amp, fb_short, ready;
    wire [4:0] outputs = {ready, fb_short, en_amp, vcm_track, en_bias};
    wire awake = en & rst_n;
    string line_names [5] = '{"en_bias", "vcm_track", "en_amp", "fb_short", "ready"};

    // DEVICE UNDER TEST
    // The gate netlist has no parameters, so only the RTL is held to the
    // model's counts by name.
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

    // INPUT CHANGES
    // Every input change is stamped before it is applied, so that an output
    // moving in the same time step already sees its cause.
    realtime last_clock_rise = -1.0e9;
    realtime last_gated_rise = -1.0e9;
    realtime last_awake_change = -1.0e9;
    realtime last_en_change = -1.0e9;
    realtime last_bias_change = -1.0e9;
    realtime previous_bias_change = -1.0e9;

    task automatic drive(input logic en_value, input logic rst_value);
        if (en_value !== en) last_en_change = $realtime;
        if ((en_value & rst_value) !== awake) last_awake_change = $realtime;
        en = en_value;
        rst_n = rst_value;
    endtask

    task automatic set_bias(input logic value);
        if (value !== bias_ok) begin
            previous_bias_change = last_bias_change;
            last_bias_change = $realtime;
        end
        bias_ok = value;
    endtask

    // STOPPABLE CLOCK
    // Edges stay on the half-period grid, so a stopped clock holds its level
    // and a restarted one keeps its phase.
    always begin
        #(PERIOD_NS / 2);
        if (clock_run) begin
            if (!clk) last_clock_rise = $realtime;
            clk = ~clk;
        end
    end

    always @(posedge dut.gated_clk) last_gated_rise = $realtime;

    // FAILURES
    int checks = 0;
    int failures = 0;
    int misses = 0;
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

    // Expected vector of a phase named in a scenario
    function automatic logic [4:0] named_outputs(input string name);
        if (name == "IDLE") return IDLE_OUT;
        if (name == "SYNC") return SYNC_OUT;
        if (name == "RESET") return RESET_OUT;
        if (name == "SETTLE") return SETTLE_OUT;
        if (name == "READY") return READY_OUT;
        if (name == "READY with bias_ok low") return READY_LOW_OUT;
        if (name == "READY with bias_ok low in the synchroniser") return READY_LOW_OUT;
        return 5'bxxxxx;
    endfunction

    function automatic string describe(input logic [4:0] value);
        return $sformatf("%s (en_bias %b vcm_track %b en_amp %b fb_short %b ready %b)",
                         phase_name(value), value[0], value[1], value[2], value[3], value[4]);
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f us, wake %0d (%s): %s", $realtime / 1000.0, wake_number, wake_label, message);
    endtask

    // BIAS DETECTOR
    // Unless a scenario drives bias_ok itself, it rises 0.4, 0.65 or 0.9 us
    // after each request, in turn, and falls with the request.
    bit bias_auto = 1'b1;

    function automatic real bias_delay(input int number);
        case (number % 3)
            0:       return 400.0;
            1:       return 650.0;
            default: return 900.0;
        endcase
    endfunction

    task automatic bias_start(input realtime request_time, input real delay_ns);
        #(delay_ns);
        if (bias_auto && awake === 1'b1 && last_awake_change == request_time) set_bias(1'b1);
    endtask

    always @(awake) begin
        if (bias_auto && awake === 1'b1) begin
            fork
                bias_start($realtime, bias_delay(wake_number));
            join_none
        end else if (bias_auto) begin
            set_bias(1'b0);
        end
    end

    // REFERENCE MODEL
    // The model keeps every state that the sequencer can be in. An input that
    // moves within WINDOW_NS of a rising edge may be seen by the clock gate's
    // latch and by each flip-flop either way, so each state then branches,
    // and the gated clock and the outputs prune the branches again.
    localparam logic [1:0] MODEL_IDLE   = 2'd0;
    localparam logic [1:0] MODEL_RESET  = 2'd1;
    localparam logic [1:0] MODEL_SETTLE = 2'd2;
    localparam logic [1:0] MODEL_READY  = 2'd3;

    typedef struct packed {
        logic [1:0] en_sync;
        logic [1:0] bias_sync;
        logic [1:0] phase;
        logic [4:0] count;
    } model_t;

    // Icarus keeps no queue of structures, so the states are queued as words.
    typedef logic [$bits(model_t)-1:0] model_word_t;

    model_word_t states [$];
    bit wake_failed = 1'b0;
    bit reset_seen = 1'b0;

    // The count runs from the request. RESET waits at a count of zero until
    // the synchronised bias_ok is high, and a low one in SETTLE or READY
    // returns the phase to IDLE, from where the wake repeats.
    function automatic model_t model_next(input model_t state, input bit en_sample, input bit bias_sample);
        model_t next = state;
        next.en_sync = {state.en_sync[0], en_sample};
        next.bias_sync = {state.bias_sync[0], bias_sample};
        case (state.phase)
            MODEL_IDLE:
                if (state.en_sync[1]) begin
                    next.phase = MODEL_RESET;
                    next.count = RESET_CYCLES - 1;
                end
            MODEL_RESET:
                if (state.count != 0) next.count = state.count - 1;
                else if (state.bias_sync[1]) begin
                    next.phase = MODEL_SETTLE;
                    next.count = SETTLE_CYCLES - 1;
                end
            MODEL_SETTLE:
                if (!state.bias_sync[1]) begin
                    next.phase = MODEL_IDLE;
                    next.count = 0;
                end else if (state.count == 0) next.phase = MODEL_READY;
                else next.count = state.count - 1;
            default:
                if (!state.bias_sync[1]) next.phase = MODEL_IDLE;
        endcase
        return next;
    endfunction

    // The clock stops in READY only while bias_ok and both of its
    // synchroniser stages are high.
    function automatic bit model_clock_runs(input model_t state, input bit en_sample, input bit bias_sample);
        return en_sample && (state.phase != MODEL_READY || !(bias_sample && state.bias_sync == 2'b11));
    endfunction

    // ready is the READY phase gated by the present bias_ok and both of its
    // synchroniser stages.
    function automatic logic [4:0] model_outputs(input model_t state);
        case (state.phase)
            MODEL_IDLE:   return SYNC_OUT;
            MODEL_RESET:  return RESET_OUT;
            MODEL_SETTLE: return SETTLE_OUT;
            default:      return (bias_ok === 1'b1 && state.bias_sync == 2'b11) ? READY_OUT : READY_LOW_OUT;
        endcase
    endfunction

    function automatic string model_name(input model_t state);
        if (state.phase == MODEL_READY && bias_ok !== 1'b1) return "READY with bias_ok low";
        if (state.phase == MODEL_READY && state.bias_sync != 2'b11) return "READY with bias_ok low in the synchroniser";
        return phase_name(model_outputs(state));
    endfunction

    // Values that an edge can have sampled, as a mask of {1, 0}
    function automatic logic [1:0] samples(input logic value, input realtime changed, input realtime edge_time);
        if (changed >= edge_time - WINDOW_NS) return 2'b11;
        if (value === 1'b1) return 2'b10;
        if (value === 1'b0) return 2'b01;
        return 2'b00;
    endfunction

    model_word_t next_states [$];

    task automatic add_next(input model_t state);
        foreach (next_states[i]) if (next_states[i] == state) return;
        next_states.push_back(state);
    endtask

    // Icarus cannot size a queue local to a task, so these are static.
    string shown_names [$];
    model_word_t left_states [$];

    function automatic string model_list();
        string text = "";
        model_t state;
        bit found;
        shown_names.delete();
        foreach (states[i]) begin
            state = states[i];
            found = 1'b0;
            foreach (shown_names[j]) if (shown_names[j] == model_name(state)) found = 1'b1;
            if (!found) begin
                shown_names.push_back(model_name(state));
                text = {text, (text == "") ? "" : " or ", model_name(state)};
            end
        end
        return text;
    endfunction

    always @(awake) begin
        states.delete();
        states.push_back('0);
        wake_failed = 1'b0;
        if (awake === 1'b1) reset_seen = 1'b0;
    end

    // The step runs WINDOW_NS after the edge, once every input change that
    // the edge may have seen has been stamped.
    task automatic model_edge(input realtime edge_time);
        logic [1:0] en_mask, bias_mask;
        bit gated_seen, runs;
        model_t state;
        if (!checking || awake !== 1'b1 || wake_failed) return;
        checks++;
        gated_seen = last_gated_rise >= edge_time - WINDOW_NS;
        en_mask = samples(en, last_en_change, edge_time);
        bias_mask = samples(bias_ok, last_bias_change, edge_time);
        next_states.delete();
        foreach (states[i]) begin
            state = states[i];
            if (last_awake_change >= edge_time - WINDOW_NS) begin
                if (!gated_seen) add_next(state);
            end
            for (int en_gate = 0; en_gate < 2; en_gate++)
                for (int bias_gate = 0; bias_gate < 2; bias_gate++)
                    for (int en_data = 0; en_data < 2; en_data++)
                        for (int bias_data = 0; bias_data < 2; bias_data++) begin
                            if (!en_mask[en_gate] || !en_mask[en_data] || !bias_mask[bias_gate] || !bias_mask[bias_data])
                                continue;
                            runs = model_clock_runs(state, en_gate, bias_gate);
                            if (runs != gated_seen) continue;
                            add_next(runs ? model_next(state, en_data, bias_data) : state);
                        end
        end
        if (next_states.size() == 0) begin
            if (gated_seen)
                fail({"gated clock rose at an edge where the model in ", model_list(), " stops it"});
            else
                fail({"gated clock stayed low at an edge where the model in ", model_list(), " runs it"});
            wake_failed = 1'b1;
            return;
        end
        states = next_states;
    endtask

    always @(posedge clk) begin
        #(WINDOW_NS);
        model_edge(last_clock_rise);
    end

    // CYCLE CHECK
    task automatic check_cycle;
        model_t state;
        if (!checking || $realtime - last_awake_change < WINDOW_NS) return;
        checks++;
        if (awake !== 1'b1) begin
            if (outputs !== IDLE_OUT) fail({"asleep, expected ", describe(IDLE_OUT), ", got ", describe(outputs)});
            return;
        end
        if (outputs === RESET_OUT && !reset_seen) begin
            reset_seen = 1'b1;
            $display("WAKE %0d (%s): RESET from %0.3f clocks after the request",
                     wake_number, wake_label, (last_clock_rise - last_awake_change) / PERIOD_NS);
        end
        if (wake_failed) return;
        left_states.delete();
        foreach (states[i]) begin
            state = states[i];
            if (model_outputs(state) === outputs) left_states.push_back(states[i]);
        end
        if (left_states.size() == 0) begin
            fail({"model ", model_list(), ", got ", describe(outputs)});
            wake_failed = 1'b1;
            return;
        end
        states = left_states;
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

    // SHORT PULSES
    // Each output edge is put down to the request (up to ASYNC_NS after
    // en & rst_n moved, and towards the level that the request sets at once),
    // to bias_ok for ready (up to ASYNC_NS after it moved, and towards its
    // level) or to a clock edge (up to WINDOW_NS after a rising edge), and an
    // edge with no cause fails. A pulse shorter than a clock fails too, except
    // in four cases. One is the request's own pulse, when the bench holds en
    // or rst_n for less than a clock and a line follows it both ways. Another
    // is a line that a clock edge moved and the request's fall moved back
    // within a clock, which no gating can avoid without delaying the
    // shutdown, and it is listed as a miss. The other two are given at their
    // rules.
    localparam int CAUSE_NONE    = 0;
    localparam int CAUSE_CLOCK   = 1;
    localparam int CAUSE_REQUEST = 2;
    localparam int CAUSE_BIAS    = 3;
    localparam int READY_LINE    = 4;

    logic [4:0] last_outputs = 5'bxxxxx;
    realtime line_edge_time [5] = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9, -1.0e9};
    realtime line_cause_time [5] = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9, -1.0e9};
    int line_cause [5] = '{0, 0, 0, 0, 0};

    // The level that a request change sets at once, X where it sets none
    function automatic logic request_level(input int line, input logic level);
        if (level === 1'b0) return IDLE_OUT[line];
        if (level === 1'b1 && line <= 1) return 1'b1;
        return 1'bx;
    endfunction

    function automatic string level_name(input logic value);
        return value ? "high" : "low";
    endfunction

    task automatic line_edge(input int line, input logic value);
        int cause = CAUSE_NONE;
        realtime cause_time = -1.0e9;
        realtime width = $realtime - line_edge_time[line];
        bit own_pulse, early_fall, bias_pulse, sync_runt;
        if ($realtime - last_awake_change <= ASYNC_NS && value === request_level(line, awake)) begin
            cause = CAUSE_REQUEST;
            cause_time = last_awake_change;
        end else if (line == READY_LINE && $realtime - last_bias_change <= ASYNC_NS && value === bias_ok) begin
            cause = CAUSE_BIAS;
            cause_time = last_bias_change;
        end else if ($realtime - last_clock_rise <= WINDOW_NS) begin
            cause = CAUSE_CLOCK;
            cause_time = last_clock_rise;
        end
        own_pulse = line_cause[line] == CAUSE_REQUEST && cause == CAUSE_REQUEST && cause_time != line_cause_time[line];
        early_fall = line_cause[line] == CAUSE_CLOCK && cause == CAUSE_REQUEST && awake === 1'b0
                     && cause_time - line_cause_time[line] < PERIOD_NS;
        // A ready pulse that repeats a pulse of bias_ok edge for edge, at the
        // same length, is allowed. ready is a status pin to the ADC, not a
        // line into the analog core, so it may follow the reference's flag
        // however short its pulse.
        bias_pulse = line == READY_LINE && line_cause[line] == CAUSE_BIAS && cause == CAUSE_BIAS
                     && line_cause_time[line] == previous_bias_change
                     && width - (cause_time - line_cause_time[line]) < 0.001
                     && (cause_time - line_cause_time[line]) - width < 0.001;
        // A bias_ok low across an edge that ends before the first
        // synchroniser stage's Q falls lets ready rise until that Q falls.
        // It is listed as a miss because bias_ok comes from an l = 1 buffer
        // whose edges take tens of ns, so no low of the core ends so soon.
        sync_runt = line == READY_LINE && value === 1'b0 && line_cause[line] == CAUSE_BIAS && cause == CAUSE_CLOCK
                    && bias_ok === 1'b1 && line_cause_time[line] == last_bias_change
                    && previous_bias_change <= last_clock_rise && last_bias_change > last_clock_rise
                    && $realtime - last_clock_rise <= CLOCK_TO_Q_NS + 0.001;
        if (checking && !$isunknown(value)) begin
            checks++;
            if (cause == CAUSE_NONE)
                fail($sformatf("%s moved to %b with no clock edge or request change before it", line_names[line], value));
            else if (width < PERIOD_NS && line_cause[line] != CAUSE_NONE && early_fall) begin
                misses++;
                $display("MISS at %0.3f us, wake %0d (%s): %s %s for %0.3f ns, the request fell %0.3f ns after the clock edge that moved it",
                         $realtime / 1000.0, wake_number, wake_label, line_names[line], level_name(!value),
                         width, cause_time - line_cause_time[line]);
            end else if (sync_runt) begin
                misses++;
                $display("MISS at %0.3f us, wake %0d (%s): ready high for %0.3f ns, bias_ok rose %0.3f ns after the clock edge that sampled it low",
                         $realtime / 1000.0, wake_number, wake_label, width, last_bias_change - last_clock_rise);
            end else if (width < PERIOD_NS && line_cause[line] != CAUSE_NONE && !own_pulse && !bias_pulse)
                fail($sformatf("%s %s for %0.3f ns, shorter than a clock", line_names[line], level_name(!value), width));
        end
        line_edge_time[line] = $realtime;
        line_cause[line] = cause;
        line_cause_time[line] = cause_time;
    endtask

    always @(outputs) begin
        for (int line = 0; line < 5; line++)
            if (outputs[line] !== last_outputs[line]) line_edge(line, outputs[line]);
        last_outputs = outputs;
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

    // READY ON BIAS_OK
    // ready must be low within ASYNC_NS of a fall of bias_ok, whatever the
    // phase and before any clock edge can have moved it.
    always @(negedge bias_ok) begin
        #(ASYNC_NS);
        if (checking && bias_ok === 1'b0) begin
            checks++;
            if (ready !== 1'b0) fail({"bias_ok fell and ready did not follow at once, got ", describe(outputs)});
        end
    end

    // CLOCK GATE
    always @(posedge dut.gated_clk) begin
        #0;
        if (checking) begin
            checks++;
            if (en !== 1'b1) fail("gated clock rose while en is low");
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
        drive(1'b1, rst_n);
    endtask

    // The fall is checked ASYNC_NS later, with no clock edge in between. A
    // fall within WINDOW_NS of an edge may find the phase before that edge.
    task automatic fall(input string line, input string phase_meant, input string phase_before);
        realtime fall_time;
        if (outputs !== named_outputs(phase_meant)
            && !(outputs === named_outputs(phase_before) && $realtime - last_clock_rise <= WINDOW_NS))
            fail({line, " was to fall in ", phase_meant, " but the outputs show ", describe(outputs)});
        if (line == "rst_n") drive(en, 1'b0);
        else drive(1'b0, rst_n);
        fall_time = $realtime;
        #(ASYNC_NS);
        checks++;
        if (last_clock_rise > fall_time)
            fail({"a clock edge came before the check of ", line, " falling"});
        if (outputs !== IDLE_OUT)
            fail({line, " fell in ", phase_meant, " and the outputs did not follow at once, got ", describe(outputs)});
    endtask

    task automatic fall_after(input int edges, input real offset_ns, input string phase_meant, input string phase_before);
        repeat (edges) @(posedge clk);
        #(offset_ns);
        fall("en", phase_meant, phase_before);
    endtask

    task automatic sleep_clocks(input int clocks);
        repeat (clocks) @(posedge clk);
    endtask

    task automatic bias_after(input int edges, input real offset_ns, input logic value);
        repeat (edges) @(posedge clk);
        #(offset_ns);
        set_bias(value);
    endtask

    // bias_ok low for width_ns, starting offset_ns after the given edge
    task automatic bias_dip(input int edges, input real offset_ns, input real width_ns);
        repeat (edges) @(posedge clk);
        #(offset_ns);
        set_bias(1'b0);
        #(width_ns);
        set_bias(1'b1);
    endtask

    task automatic expect_phase(input int edges, input string phase_meant);
        repeat (edges) @(posedge clk);
        #(SAMPLE_NS);
        checks++;
        if (outputs !== named_outputs(phase_meant))
            fail({"expected ", phase_meant, ", got ", describe(outputs)});
    endtask

    // A whole wake from its request to four or five clocks into READY, then three asleep
    task automatic full_wake(input real offset_ns, input string label, input real fall_ns);
        wake_at(offset_ns, label);
        fall_after(WAKE_CYCLES + 6, fall_ns, "READY", "READY");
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
        fall("en", "READY", "READY");
        #2000;
        wake_number++;
        wake_label = {"request while the clock is stopped ", level};
        drive(1'b1, rst_n);
        #1000;
        clock_run = 1'b1;
        fall_after(WAKE_CYCLES + 6, fall_ns, "READY", "READY");
        sleep_clocks(3);
    endtask

    // A wake whose bias_ok is driven by the scenario, rising in SYNC
    task automatic biased_wake(input string label);
        set_bias(1'b0);
        wake_at(60.0, label);
        bias_after(1, 100.0, 1'b1);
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
    // Edges are counted from the request, which comes 60 ns after an edge
    // unless stated, so edge 3 raises en_amp, edge 20 releases and edge 32
    // raises ready.
    real offsets [$];
    real fall_ns;
    int fall_edges [7] = '{1, 3, 10, 20, 26, 32, 36};
    string fall_phases [7] = '{"SYNC", "RESET", "RESET", "SETTLE", "SETTLE", "READY", "READY"};
    string fall_before [7] = '{"SYNC", "SYNC", "RESET", "RESET", "SETTLE", "SETTLE", "READY"};
    real fall_offsets [6] = '{0.5, 1.5, 3.0, 40.0, 170.0, 247.0};
    real edge_offsets [4] = '{40.0, 170.0, 0.5, 249.5};
    int rise_edges [5] = '{17, 18, 19, 24, 24};
    real rise_offsets [5] = '{200.0, 200.0, 0.5, 60.0, 249.5};
    real dip_offsets [5] = '{40.0, 150.0, 240.0, 249.5, 240.0};
    real dip_widths [5] = '{20.0, 20.0, 20.0, 1.0, 300.0};

    initial begin
        // reset with en low, released mid-cycle
        #1;
        drive(1'b0, 1'b0);
        sleep_clocks(4);
        #60;
        drive(1'b0, 1'b1);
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

        // en falls at six points after an edge in each phase, and the next wake starts from the beginning
        foreach (fall_edges[i])
            foreach (fall_offsets[j]) begin
                wake_at(60.0, $sformatf("en falls %0.3f ns after edge %0d", fall_offsets[j], fall_edges[i]));
                fall_after(fall_edges[i], fall_offsets[j], fall_phases[i], fall_before[i]);
                sleep_clocks(2);
            end
        full_wake(60.0, "wake after the falls", 40.0);

        // en low for 20 ns between clock edges, in RESET
        wake_at(60.0, "en low for 20 ns in RESET");
        fall_after(12, 40.0, "RESET", "RESET");
        #18;
        wake_number++;
        wake_label = "wake straight after 20 ns low in RESET";
        drive(1'b1, rst_n);
        fall_after(WAKE_CYCLES + 6, 40.0, "READY", "READY");
        sleep_clocks(3);

        // rst_n pulsed low in SETTLE restarts the wake
        wake_at(60.0, "rst_n falls in SETTLE");
        repeat (25) @(posedge clk);
        #40;
        fall("rst_n", "SETTLE", "SETTLE");
        #28;
        wake_number++;
        wake_label = "wake after rst_n low in SETTLE";
        drive(en, 1'b1);
        fall_after(WAKE_CYCLES + 6, 170.0, "READY", "READY");
        sleep_clocks(3);

        // sleep with the bench clock stopped high, then low, request while stopped
        stopped_clock_wake(1'b0, "high", 40.0);
        stopped_clock_wake(1'b1, "low", 170.0);

        // BIAS_OK IN EACH PHASE
        bias_auto = 1'b0;

        // asleep, bias_ok moves and nothing follows, then a request finds it high
        wake_label = "bias_ok moves while asleep";
        bias_after(1, 40.0, 1'b1);
        bias_after(3, 170.0, 1'b0);
        bias_dip(2, 0.5, 1.0);
        bias_after(1, 249.5, 1'b1);
        bias_dip(2, 100.0, 20.0);
        expect_phase(2, "IDLE");
        wake_at(60.0, "request with bias_ok already high");
        fall_after(WAKE_CYCLES + 6, 40.0, "READY", "READY");
        sleep_clocks(3);

        // SYNC: bias_ok rises there, or falls there and returns in RESET
        biased_wake("bias_ok rises in SYNC");
        fall_after(WAKE_CYCLES + 5, 170.0, "READY", "READY");
        sleep_clocks(3);

        set_bias(1'b1);
        wake_at(60.0, "bias_ok falls in SYNC and returns in RESET");
        bias_after(1, 40.0, 1'b0);
        bias_after(6, 170.0, 1'b1);
        fall_after(WAKE_CYCLES - 1, 40.0, "READY", "READY");
        set_bias(1'b0);
        sleep_clocks(3);

        // RESET before the count runs out: a low stretch and dips change nothing
        biased_wake("bias_ok low for five clocks in RESET");
        bias_after(4, 40.0, 1'b0);
        bias_after(4, 170.0, 1'b1);
        bias_dip(2, 240.0, 20.0);
        bias_dip(1, 100.0, 300.0);
        fall_after(22, 40.0, "READY", "READY");
        set_bias(1'b0);
        sleep_clocks(3);

        // RESET waits with the count run out until bias_ok is synchronised
        foreach (rise_edges[i]) begin
            set_bias(1'b0);
            wake_at(60.0, $sformatf("bias_ok rises %0.3f ns after edge %0d", rise_offsets[i], rise_edges[i]));
            bias_after(rise_edges[i], rise_offsets[i], 1'b1);
            fall_after(WAKE_CYCLES + 12 - rise_edges[i], 40.0, "READY", "READY");
            sleep_clocks(3);
        end

        set_bias(1'b0);
        wake_at(60.0, "bias_ok rises late");
        expect_phase(23, "RESET");
        bias_after(0, 60.0, 1'b1);
        expect_phase(2, "RESET");
        expect_phase(1, "SETTLE");
        expect_phase(11, "SETTLE");
        expect_phase(1, "READY");
        fall_after(3, 170.0, "READY", "READY");
        set_bias(1'b0);
        sleep_clocks(3);

        // en falls while RESET waits for bias_ok
        foreach (fall_offsets[j]) begin
            set_bias(1'b0);
            wake_at(60.0, $sformatf("en falls %0.3f ns after edge 22, RESET waiting", fall_offsets[j]));
            fall_after(22, fall_offsets[j], "RESET", "RESET");
            sleep_clocks(2);
        end

        // SETTLE: bias_ok falls, the phase returns to IDLE and the wake repeats
        foreach (edge_offsets[j]) begin
            biased_wake($sformatf("bias_ok falls %0.3f ns after edge 24 in SETTLE", edge_offsets[j]));
            bias_after(23, edge_offsets[j], 1'b0);
            bias_after(6, 100.0, 1'b1);
            fall_after(WAKE_CYCLES + 6, 40.0, "READY", "READY");
            set_bias(1'b0);
            sleep_clocks(3);
        end

        biased_wake("bias_ok falls in SETTLE and stays low past the repeated count");
        bias_after(23, 40.0, 1'b0);
        expect_phase(2, "SETTLE");
        expect_phase(1, "SYNC");
        expect_phase(1, "RESET");
        bias_after(22, 170.0, 1'b1);
        expect_phase(1, "RESET");
        expect_phase(2, "SETTLE");
        expect_phase(12, "READY");
        fall_after(2, 40.0, "READY", "READY");
        set_bias(1'b0);
        sleep_clocks(3);

        biased_wake("bias_ok dips across an edge in SETTLE");
        bias_dip(24, 240.0, 20.0);
        expect_phase(2, "SYNC");
        fall_after(WAKE_CYCLES + 4, 40.0, "READY", "READY");
        set_bias(1'b0);
        sleep_clocks(3);

        // READY: bias_ok falls, the clock restarts and the wake repeats into READY
        foreach (edge_offsets[j]) begin
            biased_wake($sformatf("bias_ok falls %0.3f ns after edge 36 in READY", edge_offsets[j]));
            bias_after(35, edge_offsets[j], 1'b0);
            bias_after(4, 100.0, 1'b1);
            fall_after(WAKE_CYCLES + 6, 170.0, "READY", "READY");
            set_bias(1'b0);
            sleep_clocks(3);
        end

        biased_wake("bias_ok falls in READY, phases of the repeated wake");
        bias_after(35, 40.0, 1'b0);
        expect_phase(1, "READY with bias_ok low");
        expect_phase(1, "READY with bias_ok low");
        expect_phase(1, "SYNC");
        expect_phase(1, "RESET");
        bias_after(0, 100.0, 1'b1);
        expect_phase(16, "RESET");
        expect_phase(1, "SETTLE");
        expect_phase(11, "SETTLE");
        expect_phase(1, "READY");
        fall_after(4, 40.0, "READY", "READY");
        set_bias(1'b0);
        sleep_clocks(3);

        // A low sampled across edge 36 and gone by edge 37 keeps ready low through the repeated wake
        biased_wake("bias_ok dips across an edge in READY, phases of the repeated wake");
        bias_dip(35, 240.0, 20.0);
        expect_phase(0, "READY with bias_ok low in the synchroniser");
        expect_phase(1, "READY with bias_ok low in the synchroniser");
        expect_phase(1, "SYNC");
        expect_phase(1, "RESET");
        expect_phase(16, "RESET");
        expect_phase(1, "SETTLE");
        expect_phase(11, "SETTLE");
        expect_phase(1, "READY");
        fall_after(2, 40.0, "READY", "READY");
        set_bias(1'b0);
        sleep_clocks(3);

        // en falls while the clock runs in READY, and after the repeated wake raises en_amp
        biased_wake("en falls in READY with bias_ok low");
        bias_after(35, 40.0, 1'b0);
        fall_after(1, 40.0, "READY with bias_ok low", "READY with bias_ok low");
        sleep_clocks(3);

        biased_wake("en falls after the repeated wake's RESET edge");
        bias_after(35, 40.0, 1'b0);
        fall_after(4, 1.5, "RESET", "SYNC");
        sleep_clocks(3);

        // READY: dips of bias_ok within a clock half, across an edge and longer
        foreach (dip_offsets[i]) begin
            biased_wake($sformatf("bias_ok low for %0.3f ns from %0.3f ns after edge 36 in READY",
                                  dip_widths[i], dip_offsets[i]));
            bias_dip(35, dip_offsets[i], dip_widths[i]);
            fall_after(WAKE_CYCLES + 8, 40.0, "READY", "READY");
            set_bias(1'b0);
            sleep_clocks(3);
        end

        biased_wake("bias_ok dips within a clock half in READY, clock stays stopped");
        bias_dip(35, 40.0, 20.0);
        expect_phase(0, "READY");
        expect_phase(1, "READY");
        fall_after(2, 40.0, "READY", "READY");
        set_bias(1'b0);
        sleep_clocks(3);

        bias_auto = 1'b1;
        full_wake(60.0, "wake after the bias_ok scenarios", 170.0);

        $display("SEQBENCH wakes %0d checks %0d failures %0d misses %0d", wake_number, checks, failures, misses);
        $finish;
    end

endmodule
