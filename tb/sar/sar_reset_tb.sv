`timescale 1ns / 1ps

module sar_reset_tb;

    localparam real HALF_NS = 31.25;  // 16 MHz
    localparam real SAMPLE_NS = 1.0;
    localparam int  PERIODS = 20;     // sampled from the reset edge, DONE rises after 7

    logic       clk = 1'b0;
    logic       rstn = 1'b0;
    real        vod;
    real        ideal_code;
    logic [5:0] code;
    logic       done;
    logic       en;
    logic       q;
    logic       shift;

    // No flop of the SAR, the tracker or the comparator is initialised, so each starts at X.
    // TRACK is high, so the tracker runs after DONE and its flops reach the outputs.
    papillon_model dut (
        .clk        (clk),
        .rstn       (rstn),
        .rf         (0.0),
        .leak_pct   (17.0),
        .track      (1'b1),
        .rate       (2'd0),
        .vod        (vod),
        .ideal_code (ideal_code),
        .code       (code),
        .done       (done),
        .en         (en),
        .q          (q),
        .shift      (shift)
    );

    always #(HALF_NS) clk = ~clk;

    // RSTN low for the first rising edge only, released just after the next falling edge.
    initial begin
        @(posedge clk);
        @(negedge clk);
        #0.01 rstn = 1'b1;
    end

    // SAMPLING
    logic [8:0] outputs;
    logic [8:0] seen_unknown = '0;
    string      names[9] = '{"en", "done", "code[0]", "code[1]", "code[2]", "code[3]", "code[4]",
                             "code[5]", "shift"};
    int         unknowns = 0;

    assign outputs = {shift, code, done, en};

    initial begin
        #(SAMPLE_NS);
        if (outputs !== 9'bxxxxxxxxx) begin
            $display("Error: outputs %b before the first clock edge, where every bit must be X",
                     outputs);
            $finish;
        end

        @(posedge clk);
        repeat (int'(PERIODS * 2.0 * HALF_NS / SAMPLE_NS)) begin
            #(SAMPLE_NS);
            for (int bit_index = 0; bit_index < 9; bit_index++)
                if ($isunknown(outputs[bit_index]) && !seen_unknown[bit_index]) begin
                    seen_unknown[bit_index] = 1'b1;
                    unknowns++;
                    $display("unknown: %s is %b at %0.1f ns", names[bit_index], outputs[bit_index],
                             $realtime);
                end
        end

        if (done !== 1'b1)
            $display("note: DONE is %b at the last sample", done);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
