`timescale 1ns / 1ps

module track_tb;

    localparam real HALF_NS = 31.25;     // 16 MHz
    localparam real MARGIN_NS = 0.01;    // inputs change this long after a falling edge
    localparam real SETTLE_NS = 1.0;     // outputs are read this long after a rising edge
    localparam real PI = 3.141592653589793;
    localparam int  DONE_EDGE = 7;

    // RATE TABLE
    // A copy of the tracker's rate table, from which every limit below is worked out, so the two
    // must change together. The slow path steps once per 2**slow_bits net decisions, the fast
    // estimate gains 2**-gain_bits a decision and shifts gear at jump codes.
    int slow_bits[4] = '{1, 4, 7, 10};
    int gain_bits[4] = '{0, 3, 6, 9};
    int jump[4]      = '{4, 4, 4, 4};

    // Decisions per slow step.
    function automatic int period(input int r);
        return 1 << slow_bits[r];
    endfunction

    // A step of n codes is settled within the slow path's n steps, one period of count left from
    // before the step, and jump codes that a gear shift may pass the threshold by, each walked
    // back by the slow path.
    function automatic int settle_limit(input int r, input int n);
        return (n + jump[r] + 1) * period(r);
    endfunction

    // Codes between two ideal codes, rounded up.
    function automatic int distance(input real from, input real to);
        return int'($ceil(((to > from) ? to - from : from - to) - 1e-6));
    endfunction

    // Every gear shift moves the code at least jump codes.
    function automatic int shift_limit(input int r, input int n);
        return n / jump[r];
    endfunction

    // After a gear shift, a change of RATE or the start of tracking, neither path can move the code
    // sooner than this: the slow path needs a whole count, the fast one jump codes at its gain.
    function automatic int quiet(input int r);
        return (period(r) < (jump[r] << gain_bits[r])) ? period(r) : jump[r] << gain_bits[r];
    endfunction

    logic       clk = 1'b0;
    logic       rstn = 1'b0;
    logic       track = 1'b1;
    logic [1:0] rate = 2'd0;
    real        leak_pct = 0.0;
    real        rf = 0.0;
    real        vod;
    real        ideal_code;
    logic [5:0] code;
    logic       done;
    logic       en;
    logic       q;
    logic       shift;

    papillon_model dut (
        .clk        (clk),
        .rstn       (rstn),
        .rf         (rf),
        .leak_pct   (leak_pct),
        .track      (track),
        .rate       (rate),
        .vod        (vod),
        .ideal_code (ideal_code),
        .code       (code),
        .done       (done),
        .en         (en),
        .q          (q),
        .shift      (shift)
    );

    always #(HALF_NS) clk = ~clk;

    int    failures = 0;
    int    cases_run = 0;
    string case_name = "power-up";

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s at %0.2f ns: %s", case_name, $realtime, message);
    endtask

    // CHECKER
    // Every rising edge is judged from the outputs alone. A tracking decision is an edge that
    // sees TRACK high with DONE and EN high from the edge before.
    int         edge_count = 0;       // since the last edge with RSTN low
    bit         reset_seen = 1'b0;
    logic [5:0] last_code;
    logic       last_done = 1'b0;
    logic       last_en = 1'b0;
    int         last_rate = 0;
    bit         sar_exact = 1'b0;     // no signal during the search, so its code is exact
    bit         judge_direction = 1'b0;

    // Per case, cleared by the stimulus.
    int decisions = 0;
    int moves = 0;
    int shifts = 0;
    int last_clear = 0;               // decision that last cleared the tracker's evidence
    int settle_low = 0;
    int settle_high = 63;
    int last_outside = 0;             // last decision with the code outside the settled pair
    bit band_on = 1'b0;
    int band_low = 0;
    int band_high = 63;
    int band_misses = 0;
    int lowest = 63;
    int highest = 0;

    function automatic int clip(input int value);
        return (value < 0) ? 0 : (value > 63) ? 63 : value;
    endfunction

    always @(posedge clk) begin
        logic edge_rstn, edge_track, decision;
        int   edge_rate, move;

        edge_rstn = rstn;
        edge_track = track;
        edge_rate = int'(rate);
        decision = edge_rstn && edge_track && last_done === 1'b1 && last_en === 1'b1;
        if (!edge_rstn) begin
            reset_seen = 1'b1;
            edge_count = 0;
        end else if (reset_seen && edge_count < DONE_EDGE + 1) begin
            edge_count++;
        end

        #(SETTLE_NS);
        if (reset_seen) begin
            // Icarus 13 reads $isunknown of a concatenation wrongly, so each output is tested
            // alone.
            if ($isunknown(code) || $isunknown(done) || $isunknown(en) || $isunknown(shift))
                fail($sformatf("outputs unknown: code %b, DONE %b, EN %b, SHIFT %b", code, done,
                               en, shift));
            if (shift !== 1'b0 && edge_count <= DONE_EDGE)
                fail($sformatf("SHIFT %b at edge %0d of the search", shift, edge_count));

            if (edge_count == 0) begin
                if (code !== 6'd32) fail($sformatf("code %0d in reset, not 32", code));
                if (en !== 1'b0) fail($sformatf("EN %b in reset", en));
                if (done !== 1'b0) fail($sformatf("DONE %b in reset", done));
            end else if (edge_count < DONE_EDGE) begin
                if (en !== 1'b1) fail($sformatf("EN %b at edge %0d of the search", en, edge_count));
                if (done !== 1'b0) fail($sformatf("DONE %b at edge %0d", done, edge_count));
            end else if (edge_count == DONE_EDGE) begin
                if (done !== 1'b1) fail($sformatf("DONE %b at edge %0d", done, DONE_EDGE));
                if (en !== edge_track)
                    fail($sformatf("EN %b with TRACK %b at DONE", en, edge_track));
                if (sar_exact && code !== 6'(clip(int'($floor(ideal_code)))))
                    fail($sformatf("search ended on %0d, the threshold of ideal %0.3f gives %0d",
                                   code, ideal_code, clip(int'($floor(ideal_code)))));
            end else begin
                if (done !== 1'b1) fail($sformatf("DONE %b after the search", done));
                if (en !== edge_track) fail($sformatf("EN %b with TRACK %b", en, edge_track));

                // Code moves and gear shifts
                // A gear shift, a change of RATE and the start of tracking clear the evidence, so
                // the next move can't come sooner than either path allows.
                move = int'(code) - int'(last_code);
                if (decision) decisions++;
                if (!decision || edge_rate != last_rate) last_clear = decisions;
                if (shift) begin
                    shifts++;
                    if (!decision) begin
                        fail("SHIFT without a tracking decision");
                    end else if (move == 0) begin
                        fail($sformatf("SHIFT, but the code stayed at %0d", code));
                    end else begin
                        if (move < jump[edge_rate] && move > -jump[edge_rate])
                            fail($sformatf("gear shift from %0d to %0d, less than %0d codes",
                                           last_code, code, jump[edge_rate]));
                        if (judge_direction && (move > 0) != (real'(last_code) < ideal_code))
                            fail($sformatf("gear shift from %0d to %0d, away from ideal %0.3f",
                                           last_code, code, ideal_code));
                    end
                end else if (move != 0 && (move > 1 || move < -1)) begin
                    fail($sformatf("code jumped from %0d to %0d without SHIFT", last_code, code));
                end
                if (move != 0) begin
                    moves++;
                    if (!decision)
                        fail($sformatf("code moved from %0d to %0d without a tracking decision",
                                       last_code, code));
                    else if (decisions - last_clear < quiet(edge_rate))
                        fail($sformatf("code moved from %0d to %0d %0d decisions after a clear",
                                       last_code, code, decisions - last_clear));
                end
                if (shift) last_clear = decisions;

                // Settling and holding
                if (int'(code) < settle_low || int'(code) > settle_high) last_outside = decisions;
                if (band_on && (int'(code) < band_low || int'(code) > band_high)) begin
                    if (band_misses == 0)
                        fail($sformatf("code %0d outside %0d to %0d", code, band_low, band_high));
                    band_misses++;
                end
                if (int'(code) < lowest) lowest = int'(code);
                if (int'(code) > highest) highest = int'(code);
            end
        end
        last_code = code;
        last_done = done;
        last_en = en;
        last_rate = edge_rate;
    end

    // STIMULUS
    real code_at_zero;  // ideal code at no leakage
    real code_per_pct;  // ideal code per percent of leakage
    real rf_per_code;   // rf that moves vod by one code's worth

    // Leakage is set so that the ideal code lands on the target, whatever the model's parameters.
    // Targets are never integers, where the comparator's threshold would sit on a code.
    task automatic set_ideal(input real target);
        leak_pct = (target - code_at_zero) / code_per_pct;
    endtask

    task automatic next_case(input string name);
        case_name = name;
        cases_run++;
        clear_counts();
    endtask

    // The decision of the last clear keeps its distance from the new count's origin.
    task automatic clear_counts();
        last_clear = last_clear - decisions;
        decisions = 0;
        moves = 0;
        shifts = 0;
        settle_low = 0;
        settle_high = 63;
        last_outside = 0;
        band_on = 1'b0;
        band_misses = 0;
        lowest = 63;
        highest = 0;
    endtask

    // The settled pair of an ideal code is its threshold's code and the one above.
    task automatic expect_settled(input real target);
        settle_low = clip(int'($floor(target)));
        settle_high = (target < 0.0) ? 0 : clip(int'($floor(target)) + 1);
    endtask

    task automatic wait_decisions(input int count);
        int enough;
        enough = decisions + count;
        while (decisions < enough) @(negedge clk);
        #(MARGIN_NS);
    endtask

    // Waits until the code has stayed in its settled pair for four slow periods, or until the
    // limit and those four periods have passed.
    task automatic wait_settled(input int r, input int limit);
        int hold;
        hold = 4 * period(r);
        while (decisions < limit + hold && (decisions < hold || decisions - last_outside < hold))
            @(negedge clk);
        #(MARGIN_NS);
    endtask

    // RSTN low for two rising edges from just after a falling edge, then the search at the target.
    task automatic search(input real target);
        rstn = 1'b0;
        set_ideal(target);
        sar_exact = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(MARGIN_NS);
        rstn = 1'b1;
        repeat (DONE_EDGE) @(posedge clk);
        @(negedge clk);
        #(MARGIN_NS);
        sar_exact = 1'b0;
    endtask

    // Reset and search at the target with no signal, then the limit cycle for 1.5 slow periods.
    task automatic wake(input real target, input int r);
        @(negedge clk);
        #(MARGIN_NS);
        band_on = 1'b0;
        judge_direction = 1'b0;
        rate = 2'(r);
        search(target);
        wait_decisions(period(r) + period(r) / 2);
    endtask

    // Settles within the limit and with no more shifts than the step needs.
    task automatic judge_settled(input int r, input int n);
        if (last_outside > settle_limit(r, n))
            fail($sformatf("settled after %0d decisions, limit %0d", last_outside,
                           settle_limit(r, n)));
        if (shifts > shift_limit(r, n))
            fail($sformatf("%0d gear shifts, limit %0d", shifts, shift_limit(r, n)));
    endtask

    // OFFSET STEP
    task automatic step_case(input int r, input real from, input real to);
        int n;
        n = distance(from, to);
        wake(from, r);
        next_case($sformatf("rate %0d, step from %0.2f to %0.2f", r, from, to));
        judge_direction = 1'b1;
        set_ideal(to);
        expect_settled(to);
        wait_settled(r, settle_limit(r, n));
        judge_settled(r, n);
        judge_direction = 1'b0;
        $display("%s: settled after %0d decisions (limit %0d), %0d gear shifts (limit %0d)",
                 case_name, last_outside, settle_limit(r, n), shifts, shift_limit(r, n));
    endtask

    // NO SIGNAL
    // Every decision has one sign until the code steps, so the code must toggle once per slow
    // period between the threshold's code and the one above, with no gear shift.
    task automatic quiet_case(input int r, input real target, input int periods);
        int length;
        length = periods * period(r);
        wake(target, r);
        next_case($sformatf("rate %0d, no signal at %0.2f", r, target));
        expect_settled(target);
        wait_decisions(length);
        if (last_outside != 0)
            fail($sformatf("code left %0d and %0d (%0d to %0d)", settle_low, settle_high, lowest,
                           highest));
        if (shifts != 0)
            fail($sformatf("%0d gear shifts", shifts));
        if (moves > length / period(r) + 1 || moves < length / period(r) - 1)
            fail($sformatf("%0d moves in %0d decisions, the slow rate gives %0d", moves, length,
                           length / period(r)));
        $display("%s: %0d moves in %0d decisions, %0d gear shifts", case_name, moves, length,
                 shifts);
    endtask

    // CODE AT THE DAC'S ENDS
    // An offset past the end drives the code there, where it must stay for the whole record.
    task automatic end_case(input int r, input real from, input real to, input int periods);
        int reached, n;
        n = distance(from, (to > 63.0) ? 63.0 : (to < 0.0) ? 0.0 : to);
        wake(from, r);
        next_case($sformatf("rate %0d, offset past the end, %0.2f to %0.2f", r, from, to));
        set_ideal(to);
        expect_settled(to);
        wait_settled(r, settle_limit(r, n));
        judge_settled(r, n);
        reached = shifts;
        band_on = 1'b1;
        band_low = settle_low;
        band_high = settle_low;
        wait_decisions(periods * period(r));
        if (shifts != reached)
            fail($sformatf("%0d gear shifts at the end", shifts - reached));
        $display("%s: %0d gear shifts on the way, %0d at the end, %0d decisions outside", case_name,
                 reached, shifts - reached, band_misses);
    endtask

    // TRACK LOW AND HIGH AGAIN
    // The code must freeze and EN drop while TRACK is low, even across a step of the offset.
    task automatic track_case(input int r, input real from, input real to);
        logic [5:0] frozen;
        int         n;
        n = distance(from, to);
        wake(from, r);
        next_case($sformatf("rate %0d, TRACK low across a step from %0.2f to %0.2f", r, from, to));

        // In the limit cycle the code moves every slow period, so TRACK falls just before the
        // edge that would move it.
        moves = 0;
        while (moves == 0) @(negedge clk);
        wait_decisions(period(r) - 2);
        @(negedge clk);
        #(MARGIN_NS);
        track = 1'b0;
        frozen = code;
        clear_counts();
        set_ideal(to);
        band_on = 1'b1;
        band_low = int'(frozen);
        band_high = int'(frozen);
        repeat (8 * period(r)) @(posedge clk);
        if (decisions != 0) fail($sformatf("%0d decisions with TRACK low", decisions));
        if (moves != 0 || shifts != 0)
            fail($sformatf("%0d moves and %0d gear shifts with TRACK low", moves, shifts));
        @(negedge clk);
        #(MARGIN_NS);
        band_on = 1'b0;
        track = 1'b1;
        judge_direction = 1'b1;
        expect_settled(to);
        wait_settled(r, settle_limit(r, n));
        judge_settled(r, n);
        judge_direction = 1'b0;
        $display("%s: frozen at %0d, settled after %0d decisions (limit %0d), %0d gear shifts",
                 case_name, frozen, last_outside, settle_limit(r, n), shifts);
    endtask

    // RATE CHANGE WHILE TRACKING
    // Half way through a step the rate goes from slow to fast; the settling is judged at the new
    // rate from the change. Then in the limit cycle the rate goes slow again.
    task automatic rate_case(input int first, input int second, input int third, input real from,
                             input real to);
        int n;
        n = distance(from, to);
        wake(from, first);
        next_case($sformatf("rate %0d to %0d during a step from %0.2f to %0.2f", first, second,
                            from, to));
        judge_direction = 1'b1;
        set_ideal(to);
        expect_settled(to);
        wait_decisions(3 * period(first));
        clear_counts();
        expect_settled(to);
        rate = 2'(second);
        wait_settled(second, settle_limit(second, n));
        judge_settled(second, n);
        $display("%s: settled after %0d decisions (limit %0d), %0d gear shifts", case_name,
                 last_outside, settle_limit(second, n), shifts);

        next_case($sformatf("rate %0d to %0d in the limit cycle at %0.2f", second, third, to));
        expect_settled(to);
        rate = 2'(third);
        wait_decisions(8 * period(third));
        judge_direction = 1'b0;
        if (last_outside != 0 || shifts != 0)
            fail($sformatf("code left %0d and %0d or shifted gear (%0d gear shifts)", settle_low,
                           settle_high, shifts));
        if (moves > 9 || moves < 7)
            fail($sformatf("%0d moves in 8 slow periods", moves));
        $display("%s: %0d moves in 8 slow periods, %0d gear shifts", case_name, moves, shifts);
    endtask

    // RESET WHILE TRACKING
    // RSTN falls in the middle of a fast step, and the second wake-up must search from 32 and
    // then sit in the limit cycle with nothing left of the first one.
    task automatic reset_case(input int r, input real from, input real to, input real again);
        wake(from, r);
        next_case($sformatf("rate %0d, RSTN low during a step from %0.2f to %0.2f", r, from, to));
        set_ideal(to);
        wait_decisions(2 * period(r) + 2);
        @(negedge clk);
        #(MARGIN_NS);
        search(again);
        next_case($sformatf("rate %0d, second wake-up at %0.2f", r, again));
        expect_settled(again);
        wait_decisions(8 * period(r));
        if (last_outside != 0 || shifts != 0)
            fail($sformatf("code left %0d and %0d (%0d to %0d) or shifted gear (%0d gear shifts)",
                           settle_low, settle_high, lowest, highest, shifts));
        $display("%s: %0d moves in 8 slow periods, %0d gear shifts", case_name, moves, shifts);
    endtask

    // SIGNALS ON RF
    // rf is scaled so that vod carries the wanted amplitude in codes. A tone locked to CLK has
    // the given phase at every falling edge, where the comparator samples, to about a degree
    // (the model's vod moves in 0.25 ns steps).
    bit  tone_on = 1'b0;
    real tone_codes = 0.0;
    real tone_mhz = 0.0;
    real tone_phase = 0.0;           // radians at the falling edges
    bit  data_on = 1'b0;
    real data_codes = 0.0;
    logic [14:0] prbs = 15'h2f31;    // fixed seed, the same in both simulators

    always begin
        wait (tone_on);
        #(0.25);
        if (tone_on)
            rf = tone_codes * rf_per_code
               * $sin(2.0 * PI * tone_mhz * 1e-3 * $realtime + tone_phase);
    end

    // Random data at 1.2 Mb/s, 13.3 clock periods a bit, so not locked to CLK.
    localparam real SYMBOL_NS = 833.0;

    always begin
        wait (data_on);
        prbs = {prbs[13:0], prbs[14] ^ prbs[13]};
        rf = (prbs[0] ? data_codes : -data_codes) * rf_per_code;
        #(SYMBOL_NS);
    end

    // The code must come within the tone's amplitude at its sampled phase, plus the limit cycle,
    // and stay there. At fclk/4 the four samples are sin and cos of the phase, and the loop holds
    // within the smaller, so the same band bounds it.
    task automatic tone_case(input int r, input real target, input real mhz, input real degrees,
                             input real amplitude, input int periods);
        real reach;
        next_case($sformatf("rate %0d, %0.0f MHz tone of %0.1f codes at %0.0f deg, ideal %0.2f", r,
                            mhz, amplitude, degrees, target));
        wake(target, r);
        clear_counts();
        tone_mhz = mhz;
        tone_phase = degrees * PI / 180.0;
        tone_codes = amplitude;
        tone_on = 1'b1;
        reach = amplitude * (($sin(tone_phase) < 0.0) ? -$sin(tone_phase) : $sin(tone_phase)) + 1.0;
        band_on = 1'b1;
        band_low = clip(int'($ceil(target - reach)));
        band_high = clip(int'($floor(target + reach)));
        wait_decisions(periods * period(r));
        tone_on = 1'b0;
        rf = 0.0;
        $display("%s: codes %0d to %0d within %0d to %0d, %0d moves, %0d gear shifts", case_name,
                 lowest, highest, band_low, band_high, moves, shifts);
    endtask

    // Random data keeps one sign for a few symbols at a time, which the faster rates follow;
    // the code must stay within the data's amplitude of the ideal, plus one gear shift's jump
    // and the limit cycle.
    task automatic data_case(input int r, input real target, input real amplitude,
                             input int length);
        real reach;
        next_case($sformatf("rate %0d, random data of %0.1f codes, ideal %0.2f", r, amplitude,
                            target));
        wake(target, r);
        clear_counts();
        data_codes = amplitude;
        data_on = 1'b1;
        reach = amplitude + jump[r] + 1.0;
        band_on = 1'b1;
        band_low = clip(int'($ceil(target - reach)));
        band_high = clip(int'($floor(target + reach)));
        wait_decisions(length);
        data_on = 1'b0;
        #(SYMBOL_NS);
        rf = 0.0;
        $display("%s: codes %0d to %0d within %0d to %0d, %0d moves, %0d gear shifts", case_name,
                 lowest, highest, band_low, band_high, moves, shifts);
    endtask

    real steps[$] = '{2.0, 5.0, 8.0, 19.0};

    initial begin
        real vod_zero;

        // Ideal code and rf gain from the model's own ports, in reset where the code is 32.
        #(MARGIN_NS);
        code_at_zero = ideal_code;
        leak_pct = 1.0;
        #(MARGIN_NS);
        code_per_pct = ideal_code - code_at_zero;
        leak_pct = 0.0;
        @(posedge clk);
        #(2.0);
        vod_zero = vod;
        leak_pct = 1.0;
        #(2.0);
        rf_per_code = (vod_zero - vod) / code_per_pct;
        leak_pct = 0.0;
        rf = 1e-3;
        #(2.0);
        rf_per_code = rf_per_code / ((vod - vod_zero) / 1e-3);
        rf = 0.0;
        if (!(code_per_pct > 0.0) || !(rf_per_code > 0.0)) begin
            $display("FAIL the model's ideal code or vod does not rise (%f a percent, %f V a code)",
                     code_per_pct, rf_per_code);
            $display("track_failures = %0d", failures + 1);
            $finish;
        end

        // Offset steps in both signs at every rate, settled pairs clear of the DAC's ends.
        for (int r = 0; r < 4; r++)
            foreach (steps[i]) begin
                step_case(r, 30.3 - steps[i] / 2.0, 30.3 + steps[i] / 2.0);
                step_case(r, 33.7 + steps[i] / 2.0, 33.7 - steps[i] / 2.0);
            end

        for (int r = 0; r < 4; r++) begin
            quiet_case(r, 40.3 - 7.0 * r, 16);
            end_case(r, 57.4, 70.5, 4);
            end_case(r, 6.6, -7.5, 4);
        end

        track_case(0, 20.3, 30.6);
        track_case(2, 44.6, 35.3);
        rate_case(3, 0, 2, 12.4, 31.2);
        rate_case(2, 1, 3, 50.6, 33.4);
        reset_case(0, 20.5, 44.5, 12.3);
        reset_case(1, 50.5, 15.5, 52.7);

        for (int r = 0; r < 4; r++) begin
            tone_case(r, 28.4, 8.0, 0.0, 5.0, 4);
            tone_case(r, 28.4, 8.0, 30.0, 5.0, 4);
            tone_case(r, 28.4, 8.0, 90.0, 5.0, 4);
            tone_case(r, 36.6, 4.0, 0.0, 5.0, 4);
            tone_case(r, 36.6, 4.0, 30.0, 5.0, 4);
            tone_case(r, 36.6, 4.0, 60.0, 5.0, 4);
            data_case(r, 31.4, 4.0, 8000);
        end

        @(negedge clk);
        $display("cases run: %0d", cases_run);
        $display("track_failures = %0d", failures);
        $finish;
    end

endmodule
