// Conversion gain of the real-number model: an IF tone in, its amplitude out over whole periods.
`timescale 1ns / 1ps

module gain_tb;

    localparam real PI = 3.141592653589793;
    localparam real STEP_NS = 0.25;
    localparam real SETTLE_NS = 500.0;
    localparam int PERIODS = 4;

    logic       clk = 1'b0;
    logic       rstn = 1'b0;
    real        rf = 0.0;
    real        vod;
    real        ideal_code;
    logic [5:0] code;
    logic       done, en, q;

    real f_if;
    real amplitude = 5e-3;
    real in_phase = 0.0;
    real quadrature = 0.0;
    real window_ns;
    real t_ns;
    real output_amplitude;

    // RSTN stays low, so the code stays at 32 and the comparator off.
    papillon_model dut (
        .clk        (clk),
        .rstn       (rstn),
        .rf         (rf),
        .leak_pct   (0.0),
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

    always #31.25 clk = ~clk;

    initial begin
        // The tone goes in at the IF of the model's own r_if.
        wait (dut.loaded);
        f_if = dut.f_if;
        window_ns = PERIODS * 1e9 / f_if;

        // TONE AND CORRELATION
        // The window is whole IF periods, so the DC offset left at code 32 drops out.
        while ($realtime < SETTLE_NS + window_ns) begin
            t_ns = $realtime;
            rf = amplitude * $cos(2.0 * PI * f_if * t_ns * 1e-9);
            #(STEP_NS);
            if (t_ns >= SETTLE_NS) begin
                in_phase += vod * $cos(2.0 * PI * f_if * t_ns * 1e-9) * STEP_NS;
                quadrature += vod * $sin(2.0 * PI * f_if * t_ns * 1e-9) * STEP_NS;
            end
        end

        output_amplitude = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / window_ns;
        if (output_amplitude <= 0.0) begin
            $display("Error: no IF tone at the model's output");
            $fatal(1);
        end
        $display("gain_db = %.6f", 20.0 * $log10(output_amplitude / amplitude));
        $finish;
    end

endmodule
