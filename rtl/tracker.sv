// Gear-shifting loop that keeps the trim code on the offset while the receiver runs.
module tracker (
    input  logic       clk,
    input  logic       rstn,
    input  logic       active,     // DONE, TRACK and EN: q is a fresh tracking decision
    input  logic [1:0] rate,       // 0 fastest, 3 slowest
    input  logic       q,          // 1 when V(OUTP) > V(OUTN), so the code is too high
    input  logic [5:0] code,       // applied code
    output logic [5:0] next_code,
    output logic       shift       // one period high after a gear shift
);

    localparam int FRAC = 12;                        // fraction bits of the fast estimate
    localparam int WIDTH = FRAC + 8;                 // signed, room for 63 and a step past it
    localparam logic signed [WIDTH-1:0] ONE = 1 <<< FRAC;
    localparam logic signed [WIDTH-1:0] TOP = 63 <<< FRAC;

    // RATE SETTINGS
    // Slow path: one code step per 2**slow_bits net decisions. Fast path: a gain of 2**-gain_bits
    // on each decision, a leak of 2**-leak_bits towards the code, and a gear shift when it stands
    // jump codes away. The slow path's slew sets how little the code follows a baseband tone.
    logic [3:0] slow_bits, gain_bits, leak_bits;
    logic [2:0] jump;

    always_comb begin
        case (rate)
            2'd0:    begin slow_bits = 4'd1;  gain_bits = 4'd0; leak_bits = 4'd3;  jump = 3'd4; end
            2'd1:    begin slow_bits = 4'd4;  gain_bits = 4'd3; leak_bits = 4'd7;  jump = 3'd4; end
            2'd2:    begin slow_bits = 4'd7;  gain_bits = 4'd6; leak_bits = 4'd10; jump = 3'd4; end
            default: begin slow_bits = 4'd10; gain_bits = 4'd9; leak_bits = 4'd12; jump = 3'd4; end
        endcase
    end

    // STATE
    logic signed [11:0]      count;       // net decisions since the last move, room for slow_bits up to 10
    logic signed [WIDTH-1:0] ahead;       // fast estimate less the applied code, in code units
    logic [1:0]              rate_held;

    // FAST ESTIMATE
    // It leaks towards the applied code and stays within the DAC's range.
    logic signed [WIDTH-1:0] applied, gain, leak, ahead_sum, ahead_next, threshold;
    logic signed [11:0]      count_next, limit;
    logic                    up, restart, jump_up, jump_down, slow_up, slow_down;
    logic [5:0]              rounded;

    assign applied    = {{(WIDTH-6){1'b0}}, code} <<< FRAC;
    assign up         = !q;
    assign gain       = ONE >>> gain_bits;

    // The leak is rounded towards zero, because an arithmetic shift would leak a negative estimate
    // harder and keep a slow rate from ever shifting gear downwards.
    assign leak       = (ahead < 0) ? -((-ahead) >>> leak_bits) : ahead >>> leak_bits;
    assign ahead_sum  = ahead + (up ? gain : -gain) - leak;
    assign ahead_next = (ahead_sum < -applied) ? -applied
                      : (ahead_sum > TOP - applied) ? TOP - applied : ahead_sum;
    assign threshold  = {{(WIDTH-3){1'b0}}, jump} <<< FRAC;
    assign rounded    = 6'((applied + ahead_next + (ONE >>> 1)) >>> FRAC);

    // Gear shift
    assign jump_up    = ahead_next >= threshold;
    assign jump_down  = ahead_next <= -threshold;

    // SLOW PATH
    assign count_next = count + (up ? 12'sd1 : -12'sd1);
    assign limit      = 12'sd1 <<< slow_bits;
    assign slow_up    = count_next >= limit && code != 6'd63;
    assign slow_down  = count_next <= -limit && code != 6'd0;

    // The evidence was gathered against the old settings, so a change of rate starts again.
    assign restart = !active || rate != rate_held;

    // Conditional operators rather than if, so that an unknown tracker flop reaches the code in
    // four-state simulation instead of being read as false.
    assign next_code = restart ? code
                     : (jump_up || jump_down) ? rounded
                     : slow_up ? code + 6'd1
                     : slow_down ? code - 6'd1
                     : code;

    // UPDATE
    // Any code move voids the slow path's count. A slow step keeps the fast estimate where it is,
    // and a gear shift puts it on the new code, so that one shift moves the code exactly once.
    always_ff @(posedge clk) begin
        rate_held <= rate;
        if (!rstn || restart) begin
            count <= '0;
            ahead <= '0;
            shift <= 1'b0;
        end else if (jump_up || jump_down) begin
            count <= '0;
            ahead <= '0;
            shift <= 1'b1;
        end else begin
            shift <= 1'b0;
            if (slow_up) begin
                count <= '0;
                ahead <= ahead_next - ONE;
            end else if (slow_down) begin
                count <= '0;
                ahead <= ahead_next + ONE;
            end else begin
                ahead <= ahead_next;
                count <= (count_next >= limit || count_next <= -limit) ? 12'sd0 : count_next;
            end
        end
    end

endmodule
