// Residual offset after calibration against LO leakage, one calibration a leakage step.
`timescale 1ns / 1ps

module residual_tb;

    localparam real PERIOD_NS = 62.5;

    logic       clk = 1'b0;
    logic       rstn = 1'b0;
    real        leak = 0.0;
    real        vod;
    real        ideal_code;
    logic [5:0] code;
    logic       done, en, q;

    int first = -24;
    int last = 24;

    papillon_model dut (
        .clk        (clk),
        .rstn       (rstn),
        .rf         (0.0),
        .leak_pct   (leak),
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

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        void'($value$plusargs("first=%d", first));
        void'($value$plusargs("last=%d", last));
        $display("leak_pct,code,residual_mv,saturated");

        for (int step = first; step <= last; step++) begin
            // RESET, THEN RELEASE AFTER A FALLING EDGE
            leak = step;
            rstn = 1'b0;
            repeat (2) @(posedge clk);
            @(negedge clk);
            #1.25 rstn = 1'b1;

            // CALIBRATION
            fork
                @(posedge done);
                begin
                    repeat (10) @(posedge clk);
                    $display("Error: DONE did not rise at leakage %0d %%", step);
                    $fatal(1);
                end
            join_any
            disable fork;

            // SETTLED RESIDUAL
            #(2 * PERIOD_NS);
            $display("%0d,%0d,%.4f,%0d", step, code, vod * 1e3,
                     (ideal_code < 0.0 || ideal_code > 63.0) ? 1 : 0);
        end
        $finish;
    end

endmodule
