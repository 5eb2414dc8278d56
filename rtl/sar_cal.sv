// Successive-approximation search for the load DAC trim code, then tracking while TRACK is high.
module sar_cal (
    input  logic       clk,
    input  logic       rstn,
    input  logic       q,     // 1 when V(OUTP) > V(OUTN)
    input  logic       track,
    input  logic [1:0] rate,
    output logic [5:0] code,
    output logic       done,
    output logic       en,
    output logic       shift  // one period high after a gear shift
);

    localparam logic [5:0] NULL_CODE = 6'd32;

    logic [2:0] step;         // rising edges since release, stops at 7
    logic [5:0] code_stored;  // code with bit 5 inverted
    logic [5:0] trial_bit;
    logic [5:0] next_code;
    logic [5:0] tracked_code;

    // Bit 5 is stored inverted so that the all-zero state is the reset state. Two-state
    // simulation starts every flop at zero, so code reads 32 before the first clock edge.
    assign code = code_stored ^ NULL_CODE;

    // TRIAL AND DECISION
    assign trial_bit = 6'b100000 >> (step - 3'd1);
    assign next_code = (q ? code & ~trial_bit : code) | (trial_bit >> 1);

    // SEARCH STATE
    always_ff @(posedge clk) begin
        if (!rstn) begin
            step        <= 3'd0;
            code_stored <= 6'd0;
            en          <= 1'b0;
            done        <= 1'b0;
        end else if (step == 3'd0) begin
            step <= 3'd1;
            en   <= 1'b1;
        end else if (!done) begin
            step        <= step + 3'd1;
            code_stored <= next_code ^ NULL_CODE;
            if (step == 3'd6) begin
                en   <= track;
                done <= 1'b1;
            end
        end else begin
            code_stored <= tracked_code ^ NULL_CODE;
            en          <= track;
        end
    end

    // TRACKING
    // The comparator keeps deciding while EN is high, and the tracker moves the code after DONE.
    // EN gates the comparator, so Q is a fresh decision only when EN was already high.
    tracker loop (
        .clk       (clk),
        .rstn      (rstn),
        .active    (done && track && en),
        .rate      (rate),
        .q         (q),
        .code      (code),
        .next_code (tracked_code),
        .shift     (shift)
    );

endmodule
