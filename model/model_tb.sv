// Conversion records of the converter model: a ramp, a coherent sine or a list of inputs.
`timescale 1ns / 1ps

module model_tb;

    localparam real TWO_PI = 6.283185307179586;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    logic [9:0] code;
    logic       valid;
    logic       sampling;
    real        sampled;

    adc_model model (
        .clk      (clk),
        .rst_n    (rst_n),
        .vin      (vin),
        .code     (code),
        .valid    (valid),
        .sampling (sampling),
        .sampled  (sampled)
    );

    typedef enum {RAMP, SINE, LIST} mode_t;

    string mode_name, out_path, inputs_path;
    mode_t mode;
    real   fclk = 24e6;
    real   vstart, vstop, amplitude, cycles;
    int    conversions, taken, out_file;
    real   inputs [$];

    // INPUT OF CONVERSION K
    function automatic real input_of(int k);
        case (mode)
            RAMP:    return conversions > 1 ? vstart + (vstop - vstart) * k / (conversions - 1) : vstart;
            SINE:    return amplitude * $sin(TWO_PI * cycles * k / conversions + 0.1);
            default: return inputs[k];
        endcase
    endfunction

    // SETTINGS
    initial begin
        int  file;
        real value;
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: no +out=");
        if (!$value$plusargs("mode=%s", mode_name)) $fatal(1, "model_tb: no +mode=");
        void'($value$plusargs("fclk=%f", fclk));
        if (mode_name == "ramp") begin
            mode = RAMP;
            if (!$value$plusargs("vstart=%f", vstart) || !$value$plusargs("vstop=%f", vstop)
                || !$value$plusargs("conversions=%d", conversions))
                $fatal(1, "model_tb: a ramp needs +vstart, +vstop and +conversions");
        end else if (mode_name == "sine") begin
            mode = SINE;
            if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("cycles=%f", cycles)
                || !$value$plusargs("conversions=%d", conversions))
                $fatal(1, "model_tb: a sine needs +amplitude, +cycles and +conversions");
        end else if (mode_name == "list") begin
            mode = LIST;
            if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "model_tb: a list needs +inputs");
            file = $fopen(inputs_path, "r");
            if (file == 0) $fatal(1, "model_tb: cannot open %s", inputs_path);
            while ($fscanf(file, "%f", value) == 1) inputs.push_back(value);
            $fclose(file);
            conversions = inputs.size();
        end else begin
            $fatal(1, "model_tb: unknown mode %s", mode_name);
        end
        if (conversions < 1) $fatal(1, "model_tb: no conversion asked for");
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "model_tb: cannot write %s", out_path);
        taken = 0;
        vin = input_of(0);
    end

    // CLOCK AND RESET
    always #(0.5e9 / fclk) clk = ~clk;

    initial begin
        repeat (4) @(posedge clk);
        #(0.25e9 / fclk) rst_n = 1'b1;
    end

    // NEXT INPUT
    // A new input is applied when the code of the last one is out, at the
    // start of the following sampling, and held for the whole conversion.
    always @(posedge valid) begin
        if (taken + 1 < conversions) vin = input_of(taken + 1);
    end

    // RECORD
    always @(negedge clk) begin
        if (valid) begin
            $fdisplay(out_file, "%.15e %0d", sampled, code);
            taken++;
            if (taken == conversions) begin
                $fclose(out_file);
                $finish;
            end
        end
    end

endmodule
