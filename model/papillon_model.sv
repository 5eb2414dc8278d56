// Real-number baseband model of the mixer, its trim DAC and comparator, around the SAR logic.
`timescale 1ns / 1ps

module papillon_model (
    input  logic       clk,
    input  logic       rstn,
    input  real        rf,        // differential RF tone at the pins, as its IF envelope (V)
    input  real        leak_pct,  // LO leakage as offset current, % of leg bias
    input  logic       track,
    input  logic [1:0] rate,
    output real        vod,       // differential output (V)
    output real        ideal_code,
    output logic [5:0] code,
    output logic       done,
    output logic       en,
    output logic       q,
    output logic       shift
);

    // BLOCK PARAMETERS
    // Design values until a block run overrides them with +name=value.
    real gm        = 7.5e-3;   // transconductor, one device (S)
    real coupling  = 0.93;     // gate over pin voltage through the RF coupling
    real switching = 0.5;      // quad: IF output current over RF input current
    real r_dc      = 870.0;    // load: vod over the current difference into OUTP and OUTN, DC (ohm)
    real r_if      = 870.0;    // the same at the IF (ohm)
    real f_if      = 8e6;      // IF at which r_if was read (Hz)
    real i_unit    = 4.5e-6;   // DAC unit current (A)
    real i_zero    = 0.0;      // DAC current into OUTP at code 0 (A)
    real i_mid     = 144e-6;   // mid-scale source into OUTN (A)
    real i_leg     = 600e-6;   // leg bias, half the tail (A)
    real vos       = 0.0;      // comparator offset, V(OUTP) - V(OUTN) at which Q flips (V)

    localparam real STEP_NS = 0.25;
    localparam real PI = 3.141592653589793;

    real tau_ns;
    real i_offset;
    real i_signal;
    real target;

    initial begin
        void'($value$plusargs("gm=%f", gm));
        void'($value$plusargs("coupling=%f", coupling));
        void'($value$plusargs("switching=%f", switching));
        void'($value$plusargs("r_dc=%f", r_dc));
        void'($value$plusargs("r_if=%f", r_if));
        void'($value$plusargs("f_if=%f", f_if));
        void'($value$plusargs("i_unit=%f", i_unit));
        void'($value$plusargs("i_zero=%f", i_zero));
        void'($value$plusargs("i_mid=%f", i_mid));
        void'($value$plusargs("i_leg=%f", i_leg));
        void'($value$plusargs("vos=%f", vos));

        // One output pole, placed so that the load's magnitude at the IF is r_if.
        if (r_if < r_dc)
            tau_ns = 1e9 * $sqrt((r_dc / r_if) ** 2 - 1.0) / (2.0 * PI * f_if);
        else
            tau_ns = 0.0;
    end

    // DAC AND LEAKAGE
    // Code units go into OUTP, the mid-scale source into OUTN, unselected units into CT, which
    // splits evenly. Leakage of +leak_pct lowers V(OUTP) - V(OUTN) by leak_pct % of the leg bias
    // times r_dc.
    assign i_offset = i_zero + code * i_unit - i_mid - leak_pct / 100.0 * i_leg;

    // CONVERSION
    assign i_signal = coupling * gm * switching * rf;
    assign target = r_dc * (i_offset + i_signal);

    assign ideal_code = (i_mid - i_zero + leak_pct / 100.0 * i_leg + vos / r_dc) / i_unit;

    // OUTPUT POLE
    initial vod = 0.0;
    always #(STEP_NS) begin
        if (tau_ns > 0.0)
            vod = vod + (target - vod) * (1.0 - $exp(-STEP_NS / tau_ns));
        else
            vod = target;
    end

    // COMPARATOR
    // Evaluates while CLK is low; its latch holds Q between decisions and powers up unknown.
    always @(negedge clk)
        if (en)
            q <= (vod > vos);

    // SAR LOGIC
    sar_cal sar (
        .clk   (clk),
        .rstn  (rstn),
        .q     (q),
        .track (track),
        .rate  (rate),
        .code  (code),
        .done  (done),
        .en    (en),
        .shift (shift)
    );

endmodule
