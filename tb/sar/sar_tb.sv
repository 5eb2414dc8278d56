`timescale 1ns / 1ps

module sar_tb;

    localparam real HALF_NS = 31.25;     // 16 MHz
    localparam real MARGIN_NS = 0.01;    // RSTN release from the window's edges
    localparam real SETTLE_NS = 1.0;     // outputs are read this long after a rising edge
    localparam int  DONE_EDGE = 7;

    logic       clk = 1'b0;
    logic       rstn = 1'b0;
    real        leak_pct = 0.0;
    real        vod;
    real        ideal_code;
    logic [5:0] code;
    logic       done;
    logic       en;
    logic       q;

    papillon_model dut (
        .clk        (clk),
        .rstn       (rstn),
        .rf         (0.0),
        .leak_pct   (leak_pct),
        .track      (1'b0),
        .rate       (2'd0),
        .vod        (vod),
        .ideal_code (ideal_code),
        .code       (code),
        .done       (done),
        .en         (en),
        .q          (q),
        .shift      ()
    );

    always #(HALF_NS) clk = ~clk;

    // CHECKER
    // Edge 0 is any rising edge that sees RSTN low, edge 1 the first that sees it high.
    int    failures = 0;
    int    cases_run = 0;
    int    cases_judged = 0;
    int    edge_count = 0;
    bit    reset_seen = 1'b0;
    string case_name = "power-up";
    logic [5:0] final_code;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s, edge %0d at %0.2f ns: %s", case_name, edge_count, $realtime, message);
    endtask

    // The comparator decides q = vod > vos, so every trial code at or below the ideal code is kept
    // and the search must end on the ideal code rounded down, clipped to the DAC's ends. The
    // model is noiseless, so exactly that code is allowed.
    task automatic judge_code();
        int expected;

        expected = ($floor(ideal_code) < 0.0) ? 0 : ($floor(ideal_code) > 63.0) ? 63
                 : int'($floor(ideal_code));
        if ($isunknown(code) || int'(code) != expected)
            fail($sformatf("final code %0d, the threshold of ideal %0.3f gives %0d", code,
                           ideal_code, expected));
        final_code = code;
        cases_judged++;
    endtask

    always @(posedge clk) begin
        if (!rstn) begin
            reset_seen = 1'b1;
            edge_count = 0;
        end else if (reset_seen) begin
            edge_count++;
        end

        #(SETTLE_NS);
        if (reset_seen) begin
            if (edge_count == 0) begin
                if (code !== 6'd32) fail($sformatf("code %b in reset, not 32", code));
                if (en !== 1'b0) fail($sformatf("EN %b in reset", en));
                if (done !== 1'b0) fail($sformatf("DONE %b in reset", done));
            end else if (edge_count < DONE_EDGE) begin
                if (en !== 1'b1) fail($sformatf("EN %b while searching", en));
                if (done !== 1'b0) fail($sformatf("DONE %b before edge %0d", done, DONE_EDGE));
            end else begin
                if (done !== 1'b1) fail($sformatf("DONE %b at or after edge %0d", done, DONE_EDGE));
                if (en !== 1'b0) fail($sformatf("EN %b after DONE", en));
                if (edge_count == DONE_EDGE)
                    judge_code();
                else if (code !== final_code)
                    fail($sformatf("code moved from %0d to %b after DONE", final_code, code));
            end
        end
    end

    // STIMULUS
    real code_at_zero;  // ideal code at no leakage
    real code_per_pct;  // ideal code per percent of leakage

    // Leakage is set so that the ideal code lands on the target, whatever the model's parameters.
    task automatic run_case(input real target, input bit late, input int reset_edges);
        leak_pct = (target - code_at_zero) / code_per_pct;
        case_name = $sformatf("leak %0.4f %% (ideal %0.2f), release %s", leak_pct, target,
                              late ? "before the rising edge" : "after the falling edge");
        cases_run++;

        repeat (reset_edges) @(posedge clk);
        @(negedge clk);
        if (late)
            #(HALF_NS - MARGIN_NS);
        else
            #(MARGIN_NS);
        rstn = 1'b1;
        repeat (DONE_EDGE + 3) @(posedge clk);

        // Reset again just after a falling edge, as the system does.
        @(negedge clk);
        #(MARGIN_NS);
        rstn = 1'b0;
    endtask

    real targets[$];
    real beyond[$] = '{-0.3, -1.7, -8.0, -40.0, 63.3, 64.2, 70.0, 100.0};

    initial begin
        #(MARGIN_NS);
        code_at_zero = ideal_code;
        leak_pct = 1.0;
        #(MARGIN_NS);
        code_per_pct = ideal_code - code_at_zero;
        if (!(code_per_pct > 0.0)) begin
            $display("FAIL the model's ideal code does not rise with leakage (%f a percent)",
                     code_per_pct);
            $display("failures = %0d", failures + 1);
            $finish;
        end

        // Held low from time zero, with the comparator's latch still at its power-up state.
        run_case(54.67, 1'b0, 2);

        // Every code at mid-step and near both of its ends, both signs of leakage.
        for (int step = 0; step < 64; step++) begin
            targets.push_back(step + 0.5);
            targets.push_back(step + 0.06);
            targets.push_back(step + 0.94);
        end

        // The DAC's ends (-24 % and +23.25 % at the design values), then past them with RSTN
        // low for a single rising edge. An integer ideal code puts the threshold on a trial code,
        // so the ends are approached 0.005 codes inside and outside.
        targets.push_back(0.005);
        targets.push_back(-0.005);
        targets.push_back(62.995);
        targets.push_back(63.005);
        foreach (targets[i]) begin
            run_case(targets[i], 1'b0, 2);
            run_case(targets[i], 1'b1, 2);
        end
        foreach (beyond[i]) begin
            run_case(beyond[i], 1'b0, 1);
            run_case(beyond[i], 1'b1, 1);
        end

        repeat (2) @(posedge clk);
        #(SETTLE_NS + MARGIN_NS);
        if (cases_judged != cases_run) begin
            case_name = "summary";
            fail($sformatf("%0d cases ran but %0d final codes were judged", cases_run, cases_judged));
        end
        $display("cases run: %0d", cases_run);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
