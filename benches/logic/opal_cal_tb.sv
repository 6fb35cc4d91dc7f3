`timescale 1ns / 1ps

module opal_cal_tb;

    localparam real PERIOD = 50.0;          // ns, 20 MHz
    localparam real A0 = 0.140;             // V, OUTN amplitude at the notch
    localparam real DETECTOR_GAIN = 0.6;
    localparam real DONE_LIMIT = 1900.0;    // ns from en rising to done
    localparam real LEAD_MIN = 250.0;       // ns from en rising to code 0's hold
    localparam integer WAIT_CLOCKS = 60;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'b0;
    logic       cmp = 1'b0;
    logic [3:0] code;
    logic       samp_a;
    logic       samp_b;
    logic       strobe;
    logic       done;
    logic       sense;

    opal_cal dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // BOOKKEEPING
    integer failures = 0;
    integer cases = 0;
    real    worst_clocks = 0.0;
    real    latest_done = 0.0;
    real    shortest_lead = 1.0e9;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL at %0.1f ns: %0s", $realtime, what);
    endtask

    // NOTCH MODEL
    real notch = 7.0;
    real width = 3.0;
    real offset = 0.0;                      // V, comparator input offset

    function automatic real level(input integer k, input real n, input real w);
        real x;
        x = (k - n) / w;
        return DETECTOR_GAIN * A0 * $sqrt(1.0 + x * x);
    endfunction

    // An exact tie has no physical outcome, so the model resolves it towards the held
    // sample. That is the case the earlier-code rule describes.
    function automatic logic compare(input real a, input real b, input real os, input logic new_on_a);
        real diff;
        diff = a - b + os;
        if (diff > 0.0) return 1'b1;
        if (diff < 0.0) return 1'b0;
        return new_on_a;
    endfunction

    function automatic integer lowest(input real n, input real w);
        integer k;
        integer best;
        best = 0;
        for (k = 1; k < 16; k = k + 1)
            if (level(k, n, w) < level(best, n, w)) best = k;
        return best;
    endfunction

    // Ping-pong search on the model with the same comparator, for the code an offset allows.
    function automatic integer predicted(input real n, input real w, input real os);
        integer k;
        integer best;
        logic   best_on_a;
        logic   q;
        real    a;
        real    b;
        a = level(0, n, w);
        b = 0.0;
        best = 0;
        best_on_a = 1'b1;
        for (k = 1; k < 16; k = k + 1) begin
            if (best_on_a) b = level(k, n, w);
            else           a = level(k, n, w);
            q = compare(a, b, os, ~best_on_a);
            if (best_on_a ? q : ~q) begin
                best = k;
                best_on_a = ~best_on_a;
            end
        end
        return best;
    endfunction

    // SAMPLE CAPACITORS
    real    va = 0.0;
    real    vb = 0.0;
    logic   last_on_a = 1'b1;
    logic   tracking_a = 1'b0;
    logic   tracking_b = 1'b0;
    integer code_at_track;
    integer sampled [0:63];
    integer sample_count = 0;
    integer strobe_count = 0;
    real    code0_hold = -1.0;

    task automatic log_sample(input integer k);
        if (sample_count < 64) sampled[sample_count] = k;
        sample_count = sample_count + 1;
    endtask

    // A scan cut short by en or rst_n moves the code as the capacitor lets go. That sample
    // is never compared, so the check is left to whole scans.
    always @(samp_a) begin
        if (samp_a === 1'b1) begin
            tracking_a = 1'b1;
            code_at_track = code;
        end else if (tracking_a) begin
            tracking_a = 1'b0;
            if (rst_n === 1'b1 && en === 1'b1 && code !== code_at_track[3:0]) fail("code changed while A tracked");
            va = level(code, notch, width);
            last_on_a = 1'b1;
            if (sample_count == 0 && code === 4'd0) code0_hold = $realtime;
            log_sample(code);
        end
    end

    always @(samp_b) begin
        if (samp_b === 1'b1) begin
            tracking_b = 1'b1;
            code_at_track = code;
        end else if (tracking_b) begin
            tracking_b = 1'b0;
            if (rst_n === 1'b1 && en === 1'b1 && code !== code_at_track[3:0]) fail("code changed while B tracked");
            vb = level(code, notch, width);
            last_on_a = 1'b0;
            log_sample(code);
        end
    end

    always @(samp_a or samp_b)
        if (samp_a === 1'b1 && samp_b === 1'b1) fail("samp_a and samp_b both high");

    // COMPARATOR
    real strobe_rise = -1.0;

    always @(posedge strobe) begin
        strobe_rise = $realtime;
        strobe_count = strobe_count + 1;
        if (clk !== 1'b0) fail("strobe rose away from a falling clock edge");
        if (samp_a !== 1'b0 || samp_b !== 1'b0) fail("strobe while a capacitor tracks");
        cmp <= #2 compare(va, vb, offset, last_on_a);
    end

    always @(negedge strobe)
        if (strobe_rise >= 0.0 && $realtime - strobe_rise > PERIOD / 2.0 + 0.01)
            fail("strobe high for more than half a clock");

    // Every track, code 0's too, starts as a strobe ends.
    real strobe_fall = -1.0;

    always @(negedge strobe) strobe_fall = $realtime;

    always @(posedge samp_a or posedge samp_b) begin
        #1;
        if (strobe !== 1'b0) fail("strobe high while a capacitor tracks");
        if (rst_n === 1'b1 && (strobe_fall < 0.0 || $realtime - strobe_fall > 1.01))
            fail("track started without a strobe ending at its edge");
    end

    real    done_rise = 0.0;
    integer done_count = 0;

    always @(posedge done) begin
        done_rise = $realtime;
        done_count = done_count + 1;
    end

    // SENSING CHAIN ENABLE
    // The edge times of sense are compared with those of en and done, so a sense that waits
    // for a clock edge is caught as well as a wrong level.
    real sense_rise = -1.0;
    real sense_fall = -1.0;

    always @(posedge sense) begin
        sense_rise = $realtime;
        if (en !== 1'b1 || done === 1'b1) fail("sense rose with en low or done high");
    end

    always @(negedge sense) begin
        sense_fall = $realtime;
        if (en === 1'b1 && done !== 1'b1) fail("sense fell with en high and done low");
    end

    always @(en or done) begin
        #0.01;
        if (en !== 1'bx && done !== 1'bx && sense !== (en & ~done))
            fail($sformatf("sense %b with en %b and done %b", sense, en, done));
    end

    // CHECKS
    task automatic begin_run();
        sample_count = 0;
        strobe_count = 0;
        code0_hold = -1.0;
    endtask

    task automatic wait_done(output logic seen);
        integer clocks;
        clocks = 0;
        while (done !== 1'b1 && clocks < WAIT_CLOCKS) begin
            @(posedge clk);
            #1;
            clocks = clocks + 1;
        end
        seen = (done === 1'b1);
        if (!seen) fail($sformatf("done missing %0d clocks after start", WAIT_CLOCKS));
    endtask

    task automatic check_run(input real since, input string label);
        logic   seen;
        real    clocks;
        integer expected;
        integer allowed;
        integer k;
        integer final_code;

        wait_done(seen);
        if (seen) begin
            clocks = (done_rise - since) / PERIOD;
            if (clocks > worst_clocks) worst_clocks = clocks;
            if (done_rise - since > latest_done) latest_done = done_rise - since;
            if (done_rise - since > DONE_LIMIT)
                fail($sformatf("%0s: done %0.1f ns after start", label, done_rise - since));

            if (code0_hold < since)
                fail($sformatf("%0s: code 0 was not held on A", label));
            else if (code0_hold - since < LEAD_MIN)
                fail($sformatf("%0s: code 0 held %0.1f ns after start", label, code0_hold - since));
            if (code0_hold >= since && code0_hold - since < shortest_lead) shortest_lead = code0_hold - since;

            if (sense !== 1'b0 || sense_fall != done_rise)
                fail($sformatf("%0s: sense did not fall as done rose", label));
            if (sense_rise > since)
                fail($sformatf("%0s: sense was not high through the scan", label));

            final_code = code;
            expected = lowest(notch, width);
            allowed = predicted(notch, width, offset);
            if (offset == 0.0 && final_code != expected)
                fail($sformatf("%0s: code %0d, lowest amplitude at %0d", label, final_code, expected));
            if (final_code > expected + 1 || final_code < expected - 1)
                fail($sformatf("%0s: code %0d more than one code from %0d", label, final_code, expected));
            if (final_code != allowed)
                fail($sformatf("%0s: code %0d, the comparator model gives %0d", label, final_code, allowed));

            if (sample_count != 16) fail($sformatf("%0s: %0d samples taken", label, sample_count));
            for (k = 0; k < 16 && k < sample_count; k = k + 1)
                if (sampled[k] != k) fail($sformatf("%0s: sample %0d was taken on code %0d", label, k, sampled[k]));
            // none in the lead-in, one before code 0's track and one in every hold
            if (strobe_count != 17) fail($sformatf("%0s: %0d strobes", label, strobe_count));

            repeat (3) begin
                @(posedge clk);
                #1;
                if (done !== 1'b1 || code !== final_code[3:0]) fail($sformatf("%0s: result did not hold", label));
                if (samp_a !== 1'b0 || samp_b !== 1'b0 || strobe !== 1'b0)
                    fail($sformatf("%0s: sampling still active after done", label));
                if (sense !== 1'b0) fail($sformatf("%0s: sense high after done", label));
            end
        end
    endtask

    // Drops en for a few clocks and checks that the FSM idles on its code.
    task automatic pause_en(input integer clocks);
        logic [3:0] held;
        integer     samples;
        en = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        held = code;
        samples = sample_count;
        if (done !== 1'b0) fail("done high while en is low");
        repeat (clocks) begin
            @(posedge clk);
            #1;
            if (code !== held) fail("code moved while en is low");
            if (samp_a !== 1'b0 || samp_b !== 1'b0 || strobe !== 1'b0 || done !== 1'b0 || sense !== 1'b0)
                fail("FSM active while en is low");
        end
        if (sample_count != samples) fail("samples taken while en is low");
    endtask

    // sense must rise in the time step of en, long before the next clock edge.
    task automatic start_run(input real phase, output real since);
        @(posedge clk);
        #(phase);
        begin_run();
        en = 1'b1;
        since = $realtime;
        #0.01;
        if (sense !== 1'b1 || sense_rise != since) fail("sense did not rise with en");
    endtask

    task automatic calibrate(input real n, input real w, input real os, input real phase);
        real since;
        notch = n;
        width = w;
        offset = os;
        pause_en(3);
        start_run(phase, since);
        check_run(since, $sformatf("notch %0.2f width %0.1f offset %0.1f mV", n, w, os * 1e3));
        cases = cases + 1;
    endtask

    // MODE CHANGES
    // Edges are counted from the clock edge before en rises. A change of en reaches the
    // sequencer on the third edge after it, through the two-stage synchroniser, so a fall
    // after edge DONE_EDGE - 3 meets a finished scan.
    localparam integer DONE_EDGE = 37;

    integer scan_drops = 0;
    integer done_drops = 0;
    integer resets = 0;
    integer restarts = 0;
    integer lead_ins = 0;

    task automatic check_idle(input logic [3:0] expected, input integer clocks, input string label);
        integer samples;
        samples = sample_count;
        repeat (clocks) begin
            @(posedge clk);
            #1;
            if (code !== expected) fail($sformatf("%0s: code %0d while idle, %0d expected", label, code, expected));
            if (samp_a !== 1'b0 || samp_b !== 1'b0 || strobe !== 1'b0 || done !== 1'b0 || sense !== 1'b0)
                fail($sformatf("%0s: FSM active while idle", label));
        end
        if (sample_count != samples) fail($sformatf("%0s: samples taken while idle", label));
    endtask

    // Reset clears done, so sense follows en through it.
    task automatic check_reset_values(input string label);
        if (code !== 4'd7 || done !== 1'b0 || samp_a !== 1'b0 || samp_b !== 1'b0 || strobe !== 1'b0)
            fail($sformatf("%0s: outputs not at their reset values", label));
        if (sense !== en) fail($sformatf("%0s: sense %b with en %b in reset", label, sense, en));
    endtask

    // Starts a scan and drops en after the given edge. Before done the bank must return to
    // code 7, and after it the kept code must stay, in both cases with done low.
    task automatic drop_en(input integer edges, input real phase);
        real        since;
        real        dropped;
        integer     rises;
        logic       finished;
        logic       was_done;
        logic [3:0] expected;
        string      label;

        finished = (edges + 3 > DONE_EDGE);
        expected = finished ? predicted(notch, width, offset) : 4'd7;
        label = $sformatf("en dropped after edge %0d", edges);

        start_run(phase, since);
        rises = done_count;
        repeat (edges) @(posedge clk);
        #(phase);
        was_done = done;
        en = 1'b0;
        dropped = $realtime;
        #0.01;
        if (sense !== 1'b0) fail($sformatf("%0s: sense high after en fell", label));
        if (!was_done && sense_fall != dropped) fail($sformatf("%0s: sense did not fall with en", label));
        if (was_done && sense_fall != done_rise) fail($sformatf("%0s: sense rose again after done", label));

        repeat (3) @(posedge clk);
        #1;
        if (done_count != rises + finished)
            fail($sformatf("%0s: done rose %0d times", label, done_count - rises));
        if (finished && sample_count != 16) fail($sformatf("%0s: %0d samples taken", label, sample_count));
        if (code !== expected) fail($sformatf("%0s: code %0d, %0d expected", label, code, expected));
        if (samp_a !== 1'b0 || samp_b !== 1'b0 || strobe !== 1'b0 || done !== 1'b0 || sense !== 1'b0)
            fail($sformatf("%0s: FSM still active", label));
        check_idle(expected, 8, label);

        if (finished) done_drops = done_drops + 1;
        else          scan_drops = scan_drops + 1;
        cases = cases + 1;
    endtask

    // Asserts rst_n after the given edge of a scan, or of the idle time after it. With en
    // held high the scan starts again as rst_n is released, and otherwise en is lowered
    // during reset.
    task automatic reset_at(input integer edges, input real phase, input logic hold_en, input real next_notch);
        real   since;
        string label;

        label = $sformatf("rst_n after edge %0d, en %0s", edges, hold_en ? "held" : "lowered");
        start_run(phase, since);
        repeat (edges) @(posedge clk);
        #(phase);
        rst_n = 1'b0;
        #1;
        check_reset_values(label);
        if (!hold_en) en = 1'b0;

        notch = next_notch;
        repeat (3) begin
            @(posedge clk);
            #1;
            check_reset_values(label);
        end
        #(phase);
        begin_run();
        rst_n = 1'b1;
        since = $realtime;
        resets = resets + 1;
        cases = cases + 1;

        if (hold_en) check_run(since, $sformatf("%0s, restarted", label));
        else         check_idle(4'd7, 5, label);
    endtask

    // A new rising en after any mode change must give a whole scan from code 0.
    task automatic restart(input real n, input real phase, input string label);
        real since;
        notch = n;
        start_run(phase, since);
        check_run(since, $sformatf("restart after %0s", label));
        restarts = restarts + 1;
        cases = cases + 1;
    endtask

    // STIMULUS
    // Halfway notches (1.5, 4.5 and so on) give two codes of equal amplitude.
    function automatic real notch_case(input integer i);
        case (i)
            0:       return 0.3;
            1:       return 1.0;
            2:       return 1.5;
            3:       return 2.2;
            4:       return 3.7;
            5:       return 4.5;
            6:       return 5.0;
            7:       return 6.6;
            8:       return 7.5;
            9:       return 8.1;
            10:      return 9.5;
            11:      return 10.4;
            12:      return 11.5;
            13:      return 12.9;
            14:      return 14.5;
            default: return 14.7;
        endcase
    endfunction

    function automatic real offset_case(input integer i);
        case (i)
            0:       return 0.0;
            1:       return 3.0e-3;
            default: return -3.0e-3;
        endcase
    endfunction

    // The hold of code 15 ends at edge DONE_EDGE - 1. A drop after edge 1 is seen in the
    // lead-in, after edge 2 in PRIME and after edge 3 as code 0 tracks.
    function automatic integer scan_edge(input integer i);
        case (i)
            0:       return 1;
            1:       return 2;
            2:       return 3;
            3:       return 4;
            4:       return 9;
            5:       return 14;
            6:       return 21;
            7:       return 28;
            8:       return 33;
            default: return DONE_EDGE - 3;
        endcase
    endfunction

    function automatic integer done_edge(input integer i);
        case (i)
            0:       return DONE_EDGE - 2;
            1:       return DONE_EDGE;
            2:       return DONE_EDGE + 7;
            default: return DONE_EDGE + 40;
        endcase
    endfunction

    // Even cases hold en through the reset. Edges 3 and 4 fall in the lead-in and in PRIME.
    function automatic integer reset_edge(input integer i);
        case (i)
            0:       return 1;
            1:       return 5;
            2:       return 18;
            3:       return 31;
            4:       return DONE_EDGE - 1;
            5:       return DONE_EDGE + 5;
            6:       return 3;
            default: return 4;
        endcase
    endfunction

    // en rising just after and just before each clock edge
    function automatic real lead_phase(input integer i);
        case (i)
            0:       return 0.5;
            1:       return 24.5;
            2:       return 25.5;
            default: return PERIOD - 0.5;
        endcase
    endfunction

    initial begin : main
        integer i;
        integer j;
        integer m;
        real    phase;

        // Reset and idle
        #1 rst_n = 1'b0;
        #6;
        if (code !== 4'd7 || done !== 1'b0 || samp_a !== 1'b0 || samp_b !== 1'b0 || strobe !== 1'b0 || sense !== 1'b0)
            fail("outputs not at their reset values");
        repeat (3) @(posedge clk);
        #11 rst_n = 1'b1;
        repeat (20) begin
            @(posedge clk);
            #1;
            if (code !== 4'd7 || done !== 1'b0 || samp_a !== 1'b0 || samp_b !== 1'b0 || sense !== 1'b0)
                fail("FSM left idle with en low after reset");
        end

        // Notch sweep
        phase = 3.0;
        for (i = 0; i < 16; i = i + 1)
            for (j = 0; j < 3; j = j + 1)
                for (m = 0; m < 3; m = m + 1) begin
                    calibrate(notch_case(i), 2.5 + 0.5 * j, offset_case(m), phase);
                    phase = phase + 7.3;
                    if (phase > PERIOD - 2.0) phase = phase - PERIOD + 2.0;
                end

        // Lead-in at both clock phases of en
        for (i = 0; i < 4; i = i + 1) begin
            calibrate(notch_case(3 * i + 2), 3.0, 0.0, lead_phase(i));
            lead_ins = lead_ins + 1;
        end

        // en dropped during the scan, from the lead-in to the hold of code 15
        width = 3.0;
        offset = 0.0;
        for (i = 0; i < 10; i = i + 1) begin
            calibrate(notch_case(i + 4), 3.0, 0.0, phase);
            pause_en(3);
            drop_en(scan_edge(i), phase);
            restart(notch_case(15 - i), phase, "a drop during the scan");
            phase = phase + 11.3;
            if (phase > PERIOD - 2.0) phase = phase - PERIOD + 2.0;
        end

        // en dropped once done has risen, or so late that it meets a finished scan
        for (i = 0; i < 4; i = i + 1) begin
            notch = notch_case(2 * i + 1);
            pause_en(3);
            drop_en(done_edge(i), phase);
            restart(notch_case(14 - 2 * i), phase, "a drop after done");
            pause_en(3);
            phase = phase + 11.3;
            if (phase > PERIOD - 2.0) phase = phase - PERIOD + 2.0;
        end

        // rst_n during the scan and after done
        for (i = 0; i < 8; i = i + 1) begin
            notch = notch_case(i + 6);
            pause_en(3);
            reset_at(reset_edge(i), phase, i % 2 == 0, notch_case(12 - i));
            if (i % 2 != 0) restart(notch_case(i + 1), phase, "a reset with en low");
            pause_en(3);
            phase = phase + 11.3;
            if (phase > PERIOD - 2.0) phase = phase - PERIOD + 2.0;
        end

        // rst_n while idle on a kept code
        calibrate(12.9, 3.0, 0.0, 17.0);
        en = 1'b0;
        repeat (5) @(posedge clk);
        #9 rst_n = 1'b0;
        #1;
        check_reset_values("rst_n while idle on a kept code");
        repeat (2) @(posedge clk);
        #9 rst_n = 1'b1;
        check_idle(4'd7, 5, "rst_n while idle on a kept code");
        resets = resets + 1;
        cases = cases + 1;
        restart(2.2, 23.0, "a reset while idle");

        $display("scan_drops = %0d", scan_drops);
        $display("done_drops = %0d", done_drops);
        $display("resets = %0d", resets);
        $display("restarts = %0d", restarts);
        $display("lead_ins = %0d", lead_ins);
        $display("cases = %0d", cases);
        $display("worst_clocks = %0.2f", worst_clocks);
        $display("latest_done_ns = %0.1f", latest_done);
        $display("shortest_lead_ns = %0.1f", shortest_lead);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
