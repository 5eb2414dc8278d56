// Real-number baseband model of the mixer, its trim DAC and comparator, around the SAR logic.
`timescale 1ns / 1ps

module papillon_model #(
    parameter real STEP_NS = 0.25   // time step of the output pole
) (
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

    localparam real PI = 3.141592653589793;

    // BLOCK PARAMETERS
    // Each comes from the block runs at the corner, once, through +parameters=FILE, a file of
    // "+name=value" lines. +design_values takes the design values below instead, for the logic's
    // own benches. Anything else stops the model, so that a misspelt or missing name can never
    // leave a design value in a corner's run.
    real gm;          // transconductor, one device (S)
    real coupling;    // gate over pin voltage through the RF coupling
    real switching;   // quad: IF current into the load over RF input current
    real r_dc;        // DC transresistance at the outputs, quad attached and switching (ohm)
    real r_load;      // the load alone, DC (ohm)
    real r_if;        // the load alone at the IF (ohm)
    real f_if;        // IF at which r_if was read (Hz)
    real i_unit;      // DAC unit current (A)
    real i_zero;      // DAC current into OUTP at code 0 (A)
    real i_mid;       // mid-scale source into OUTN (A)
    real i_pair;      // one device of the pair, half the tail (A)
    real i_bleed;     // bleed into IP or IN, mean of the two (A)
    real vos;         // comparator offset, V(OUTP) - V(OUTN) at which Q flips (V)

    localparam int COUNT = 13;

    function automatic string name_of(input int index);
        case (index)
            0:  return "gm";
            1:  return "coupling";
            2:  return "switching";
            3:  return "r_dc";
            4:  return "r_load";
            5:  return "r_if";
            6:  return "f_if";
            7:  return "i_unit";
            8:  return "i_zero";
            9:  return "i_mid";
            10: return "i_pair";
            11: return "i_bleed";
            default: return "vos";
        endcase
    endfunction

    function automatic real design_value(input int index);
        case (index)
            0:  return 7.5e-3;
            1:  return 0.93;
            2:  return 0.5;
            3:  return 720.0;
            4:  return 870.0;
            5:  return 870.0;
            6:  return 8e6;
            7:  return 4.5e-6;
            8:  return 0.0;
            9:  return 144e-6;
            10: return 900e-6;
            11: return 300e-6;
            default: return 0.0;
        endcase
    endfunction

    bit  loaded = 1'b0;   // set once the parameters are in, for benches that read them
    real tau_ns;
    real settling;    // share of the way to the target covered in one step
    real i_leg;       // leg bias of the quad, load and DAC (A)
    real i_offset;
    real i_signal;
    real target;

    function automatic void stop(input string message);
        $display("Error: model parameters: %s", message);
        $fatal(1);
    endfunction

    function automatic void assign_parameter(input int index, input real value);
        case (index)
            0:  gm = value;
            1:  coupling = value;
            2:  switching = value;
            3:  r_dc = value;
            4:  r_load = value;
            5:  r_if = value;
            6:  f_if = value;
            7:  i_unit = value;
            8:  i_zero = value;
            9:  i_mid = value;
            10: i_pair = value;
            11: i_bleed = value;
            default: vos = value;
        endcase
    endfunction

    // A decimal number with an optional sign, fraction and exponent, and nothing else.
    function automatic bit is_number(input string text);
        int  i = 0;
        int  digits = 0;
        byte c;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            digits = 0;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    task automatic read_parameters(input string path);
        int    handle, equals, index, number;
        bit    seen [COUNT];
        string line, name, text;
        real   value;

        handle = $fopen(path, "r");
        if (handle == 0) stop($sformatf("no file %s", path));
        number = 0;
        while ($fgets(line, handle) != 0) begin
            number++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"
                                      || line[line.len() - 1] == " "))
                line = line.substr(0, line.len() - 2);
            if (line.len() == 0) continue;

            equals = -1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "=" && equals < 0) equals = i;
            if (line[0] != "+" || equals < 2)
                stop($sformatf("%s line %0d: '%s' is not +name=value", path, number, line));
            name = line.substr(1, equals - 1);
            text = line.substr(equals + 1, line.len() - 1);
            if (!is_number(text))
                stop($sformatf("%s line %0d: '%s' is not a number", path, number, text));
            value = text.atoreal();

            index = -1;
            for (int i = 0; i < COUNT; i++)
                if (name_of(i) == name) index = i;
            if (index < 0) stop($sformatf("%s line %0d: unknown parameter '%s'", path, number, name));
            if (seen[index]) stop($sformatf("%s line %0d: %s given twice", path, number, name));
            seen[index] = 1'b1;
            assign_parameter(index, value);
        end
        $fclose(handle);

        for (int i = 0; i < COUNT; i++)
            if (!seen[i]) stop($sformatf("%s has no %s", path, name_of(i)));
    endtask

    initial begin
        string path;
        bit    from_file;

        from_file = $value$plusargs("parameters=%s", path);
        if ($test$plusargs("design_values")) begin
            if (from_file) stop("+parameters and +design_values together");
            for (int i = 0; i < COUNT; i++) assign_parameter(i, design_value(i));
        end else if (from_file) begin
            read_parameters(path);
        end else begin
            stop("none given: +parameters=FILE, or +design_values");
        end

        // One output pole, placed so that the load's magnitude at the IF is r_if.
        if (r_if < r_load) begin
            tau_ns = 1e9 * $sqrt((r_load / r_if) ** 2 - 1.0) / (2.0 * PI * f_if);
            settling = 1.0 - $exp(-STEP_NS / tau_ns);
        end else begin
            tau_ns = 0.0;
            settling = 1.0;
        end
        loaded = 1'b1;
    end

    // LEG BIAS
    // The bleed supplies part of the pair's current, so the quad, load and DAC carry the rest.
    assign i_leg = i_pair - i_bleed;

    // DAC AND LEAKAGE
    // Code units go into OUTP, the mid-scale source into OUTN, unselected units into CT, which
    // splits evenly. Leakage of +leak_pct lowers V(OUTP) - V(OUTN) by leak_pct % of the leg bias
    // times r_dc. These currents see the quad's output conductance beside the load.
    assign i_offset = i_zero + code * i_unit - i_mid - leak_pct / 100.0 * i_leg;

    // CONVERSION
    // The switching factor is read as current into the load, so the signal sees the load alone.
    assign i_signal = coupling * gm * switching * rf;
    assign target = r_dc * i_offset + r_load * i_signal;

    assign ideal_code = (i_mid - i_zero + leak_pct / 100.0 * i_leg + vos / r_dc) / i_unit;

    // Output amplitude over the RF envelope's amplitude for a tone at the given frequency.
    function automatic real gain(input real frequency);
        return coupling * gm * switching * r_load
               / $sqrt(1.0 + (2.0 * PI * frequency * tau_ns * 1e-9) ** 2);
    endfunction

    // OUTPUT POLE
    initial vod = 0.0;
    always #(STEP_NS)
        vod = vod + (target - vod) * settling;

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
