// Tracking records of the real-number model: an offset step and a baseband signal after DONE.
`timescale 1ns / 1ps

module tracking_tb;

    localparam real PERIOD_NS = 62.5;
    // The records run the model on a tenth of the clock's half period, against its own 0.25 ns,
    // to keep them short. The output pole (about 1.2 ns) settles within one step, and every
    // decision still sees the signal at the falling edge.
    localparam real STEP_NS = 3.125;
    localparam real PI = 3.141592653589793;

    logic       clk = 1'b0;
    logic       rstn = 1'b0;
    logic       track = 1'b1;
    logic [1:0] rate = 2'd0;
    real        rf = 0.0;
    real        leak = 3.0;
    real        vod;
    real        ideal_code;
    logic [5:0] code;
    logic       done, en, q, shift;

    papillon_model #(.STEP_NS(STEP_NS)) dut (
        .clk        (clk),
        .rstn       (rstn),
        .rf         (rf),
        .leak_pct   (leak),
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

    always #(PERIOD_NS / 2) clk = ~clk;

    // CASE
    // The signal's amplitude is given at the output and goes in at the RF pins through the
    // model's own gain. A tone is locked to CLK when its frequency divides 16 MHz; phase_deg
    // is its phase at the first falling edge after DONE.
    int    rate_setting = 0;
    real   step_lsb = 0.0;      // offset step, in DAC units
    real   step_us = 0.0;       // from DONE to the step
    real   record_us = 10.0;    // from the step to the end
    string signal = "none";     // none, tone or data
    real   amplitude_mv = 0.0;
    real   frequency = 10e3;    // tone (Hz)
    real   phase_deg = 0.0;
    real   bit_rate = 1e6;      // data (bit/s)
    int    seed = 1;

    real   amplitude_rf;
    real   start_ns;
    real   step_ns;
    real   end_ns;
    real   bit_ns;
    real   next_bit_ns;
    real   level = 0.0;
    bit    started = 1'b0;
    bit    is_tone, is_data;

    function automatic real residual_mv();
        return dut.r_dc * dut.i_offset * 1e3;
    endfunction

    // EVENTS
    // "@ time_ns code shift residual_mv", read 1 ns after each rising edge at which the code or
    // SHIFT changes or SHIFT is high, so that every gear shift has a line of its own, and at the
    // start of tracking, the step and the end. Between lines nothing changes.
    logic [5:0] last_code;
    logic       last_shift;

    task automatic event_line();
        $display("@ %.3f %0d %0d %.4f", $realtime, code, shift, residual_mv());
        last_code = code;
        last_shift = shift;
    endtask

    always @(posedge clk) begin
        #1;
        if (started && (code !== last_code || shift !== last_shift || shift))
            event_line();
    end

    // SIGNAL
    always #(STEP_NS) begin
        if (is_tone)
            rf = amplitude_rf * $cos(2.0 * PI * (frequency * ($realtime - start_ns) * 1e-9 + phase_deg / 360.0));
        else if (is_data) begin
            if ($realtime >= next_bit_ns) begin
                level = ($random(seed) & 1) ? 1.0 : -1.0;
                next_bit_ns += bit_ns;
            end
            rf = amplitude_rf * level;
        end
    end

    initial begin
        void'($value$plusargs("rate=%d", rate_setting));
        void'($value$plusargs("step_lsb=%f", step_lsb));
        void'($value$plusargs("step_us=%f", step_us));
        void'($value$plusargs("record_us=%f", record_us));
        void'($value$plusargs("signal=%s", signal));
        void'($value$plusargs("amplitude_mv=%f", amplitude_mv));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("phase_deg=%f", phase_deg));
        void'($value$plusargs("bit_rate=%f", bit_rate));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("leak_pct=%f", leak));
        if (rate_setting < 0 || rate_setting > 3 || !(signal == "none" || signal == "tone" || signal == "data")) begin
            $display("Error: rate %0d or signal '%s' unknown", rate_setting, signal);
            $fatal(1);
        end
        rate = 2'(rate_setting);
        wait (dut.loaded);

        // CALIBRATION, NO SIGNAL
        repeat (2) @(posedge clk);
        @(negedge clk);
        #1.25 rstn = 1'b1;
        fork
            @(posedge done);
            begin
                repeat (10) @(posedge clk);
                $display("Error: DONE did not rise");
                $fatal(1);
            end
        join_any
        disable fork;

        // TRACKING
        @(negedge clk);
        start_ns = $realtime;
        step_ns = start_ns + step_us * 1e3;
        end_ns = step_ns + record_us * 1e3;
        bit_ns = 1e9 / bit_rate;
        next_bit_ns = start_ns;
        amplitude_rf = amplitude_mv * 1e-3 / dut.gain(signal == "tone" ? frequency : 0.0);
        $display("period_ns = %.4f", PERIOD_NS);
        $display("lsb_mv = %.6f", dut.r_dc * dut.i_unit * 1e3);
        $display("vos_mv = %.6f", dut.vos * 1e3);
        $display("ideal_before = %.6f", ideal_code);
        started = 1'b1;
        is_tone = signal == "tone";
        is_data = signal == "data";
        event_line();

        // OFFSET STEP
        // Positive steps raise the leakage, so the code must rise.
        #(step_ns - $realtime);
        leak += step_lsb * dut.i_unit / dut.i_leg * 100.0;
        #0;
        $display("ideal_after = %.6f", ideal_code);
        $display("step_ns = %.3f", $realtime);
        event_line();

        #(end_ns - $realtime);
        event_line();
        $display("end_ns = %.3f", $realtime);
        $finish;
    end

endmodule
