// Real-number model of the converter's analog core around the sequencer's RTL.
`timescale 1ns / 1ps

module adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,         // differential input
    output logic [9:0] code,
    output logic       valid,
    output logic       sampling,    // phase state: C1 and C2 on the input
    output real        sampled      // input held by the last sampling
);

    localparam int  MAX_POINTS = 128;

    // PARAMETERS
    // Every value is read from the file given by +params=; without one the
    // converter is ideal.
    // Capacitors by side (p, m). C1 and the rest of the summing node are
    // read with C2 (swap 0) and with C3 (swap 1) on the DAC bus, because
    // the DAC capacitor's summing plate and its wiring join the node.
    real c1 [2][2];                 // [swap][side], feedback capacitor
    real cp [2][2];                 // [swap][side], rest of the summing node
    real c2 [2];                    // DAC or load, in turn with C3
    real c3 [2];
    real cs [2];                    // C1 and C2 as the input sees them
    real vref;                      // differential reference at the pins
    real threshold_hi;              // differential trip points
    real threshold_lo;
    real settling;                  // error left of each step at the phase end
    real noise_sampling;            // rms, differential, on the sampled input
    real noise_residue;             // rms, differential, on every residue
    real error_out [MAX_POINTS];    // OTA input error against its output
    real error_in  [MAX_POINTS];
    int  error_points;
    int  seed;
    bit  noiseless;

    // SEQUENCER
    logic cmp_hi, cmp_lo;
    logic sample_next, amplify_next, swap_next;

    sequencer sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .cmp_hi       (cmp_hi),
        .cmp_lo       (cmp_lo),
        .sample_next  (sample_next),
        .amplify_next (amplify_next),
        .swap_next    (swap_next),
        .code         (code),
        .valid        (valid)
    );

    // PHASE STATE
    // Registered at the rising edge from the sequencer's outputs and the
    // comparators' latches, as the phase generator does.
    logic amplify, swap;
    int   level;                    // DAC level of the current phase
    real  residue;                  // differential OTA output
    real  charge [2];               // charge on each summing net
    real  dac [2];                  // DAC capacitor of the current phase

    function automatic real side(input int s);  // p side +1, m side -1
        return s == 0 ? 1.0 : -1.0;
    endfunction

    // OTA INPUT ERROR
    // summ minus sump that holds the output at out, with the offset, from
    // the measured curve and its end slopes beyond it.
    function automatic real ota_error(input real out);
        int low, high, middle;
        if (error_points == 0) return 0.0;
        if (error_points == 1) return error_in[0];
        low = 0;
        high = error_points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (out > error_out[middle]) low = middle;
            else high = middle;
        end
        return error_in[low] + (error_in[high] - error_in[low]) * (out - error_out[low]) / (error_out[high] - error_out[low]);
    endfunction

    function automatic real gauss();
        real u1, u2;
        if (noiseless) return 0.0;
        u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // AMPLIFICATION
    // Each side holds charge q on its summing net, C1 to the output and the
    // DAC capacitor Cd at +/-level Vref/2, so its summing node sits at
    //   vx = (q + C1 vo + Cd b) / (C1 + Cd + Cp),
    // and the OTA holds vx(p) - vx(m) = -error(r) with vo = +/-r/2. Solved
    // for the residue:
    //   r = -(error(r) + qp/Tp - qm/Tm + level Vref gamma) / beta.
    function automatic real amplified(input int dac_level);
        real total [2];
        real beta, gamma, offset, result, last;
        for (int s = 0; s < 2; s++) total[s] = c1[swap][s] + dac[s] + cp[swap][s];
        beta   = (c1[swap][0] / total[0] + c1[swap][1] / total[1]) / 2.0;
        gamma  = (dac[0] / total[0] + dac[1] / total[1]) / 2.0;
        offset = charge[0] / total[0] - charge[1] / total[1] + dac_level * vref * gamma;
        // The OTA's error moves the residue by a thousandth of its own
        // change, so a few steps reach a picovolt.
        result = -offset / beta;
        for (int step = 0; step < 12; step++) begin
            last = result;
            result = -(ota_error(result) + offset) / beta;
            if (result - last < 1e-12 && last - result < 1e-12) break;
        end
        return result;
    endfunction

    function automatic real summing_node(input int s, input real out, input int dac_level);
        return (charge[s] + c1[swap][s] * side(s) * out / 2.0 + dac[s] * side(s) * dac_level * vref / 2.0)
            / (c1[swap][s] + dac[s] + cp[swap][s]);
    endfunction

    // PHASE EDGE
    // The residue that ends a phase is what the load capacitor holds when
    // its summing-side switch opens. The old DAC capacitor leaves the
    // summing net with its charge, and the old load capacitor joins it with
    // -C vo, its summing plate having been at vcmi.
    always @(posedge clk) begin
        real start, vx;
        int  next_level;
        real next_dac [2];

        next_level = (cmp_hi && !cmp_lo) ? 1 : (cmp_lo && !cmp_hi) ? -1 : 0;
        for (int s = 0; s < 2; s++) next_dac[s] = swap_next ? c3[s] : c2[s];

        if (amplify_next) begin
            if (sampling) begin
                sampled = vin;
                for (int s = 0; s < 2; s++)
                    charge[s] = -cs[s] * side(s) * (vin + noise_sampling * gauss()) / 2.0;
                start = 0.0;
            end else if (amplify) begin
                for (int s = 0; s < 2; s++) begin
                    vx = summing_node(s, residue, level);
                    if (swap_next == swap)
                        charge[s] = c1[swap][s] * (vx - side(s) * residue / 2.0) + cp[swap][s] * vx
                                  + dac[s] * (vx - side(s) * level * vref / 2.0);
                    else
                        charge[s] = c1[swap][s] * (vx - side(s) * residue / 2.0) + cp[swap][s] * vx
                                  - next_dac[s] * side(s) * residue / 2.0;
                end
                start = residue;
            end else begin
                start = 0.0;
            end
            for (int s = 0; s < 2; s++) dac[s] = next_dac[s];
            swap    = swap_next;
            level   = next_level;
            residue = amplified(level);
            residue = residue + settling * (residue - start) + noise_residue * gauss();
        end else begin
            residue = 0.0;
        end

        sampling = sample_next;
        amplify  = amplify_next;
        swap     = swap_next;
    end

    // COMPARATORS
    // Both evaluate at the falling edge and hold their decision, hi above
    // the upper trip point and lo below the lower one.
    always @(negedge clk) begin
        real seen;
        seen   = sampling ? vin : residue;
        cmp_hi = seen > threshold_hi;
        cmp_lo = seen < threshold_lo;
    end

    // PARAMETER FILE
    initial begin
        string path, name, line;
        int    file, fields;
        real   first, second;

        for (int s = 0; s < 2; s++) begin
            c1[0][s] = 0.5e-12;
            c1[1][s] = 0.5e-12;
            cp[0][s] = 0.0;
            cp[1][s] = 0.0;
            c2[s] = 0.5e-12;
            c3[s] = 0.5e-12;
            cs[s] = 1.0e-12;
            charge[s] = 0.0;
            dac[s] = 0.5e-12;
        end
        vref           = 0.4;
        threshold_hi   = 0.1;
        threshold_lo   = -0.1;
        settling       = 0.0;
        noise_sampling = 0.0;
        noise_residue  = 0.0;
        error_points   = 0;
        residue        = 0.0;
        sampled        = 0.0;
        level          = 0;
        sampling       = 1'b1;
        amplify        = 1'b0;
        swap           = 1'b0;
        cmp_hi         = 1'b0;
        cmp_lo         = 1'b0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        noiseless = $test$plusargs("noiseless");

        if ($value$plusargs("params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "adc_model: cannot open %s", path);
            while ($fgets(line, file)) begin
                fields = $sscanf(line, "%s %f %f", name, first, second);
                if (fields <= 0 || name.substr(0, 0) == "#") continue;
                if (fields < 2) $fatal(1, "adc_model: no value in '%s'", line);
                if      (name == "c1p0")           c1[0][0] = first;
                else if (name == "c1p1")           c1[1][0] = first;
                else if (name == "c1m0")           c1[0][1] = first;
                else if (name == "c1m1")           c1[1][1] = first;
                else if (name == "cpp0")           cp[0][0] = first;
                else if (name == "cpp1")           cp[1][0] = first;
                else if (name == "cpm0")           cp[0][1] = first;
                else if (name == "cpm1")           cp[1][1] = first;
                else if (name == "csp")            cs[0] = first;
                else if (name == "csm")            cs[1] = first;
                else if (name == "c2p")            c2[0] = first;
                else if (name == "c3p")            c3[0] = first;
                else if (name == "c2m")            c2[1] = first;
                else if (name == "c3m")            c3[1] = first;
                else if (name == "vref")           vref = first;
                else if (name == "threshold_hi")   threshold_hi = first;
                else if (name == "threshold_lo")   threshold_lo = first;
                else if (name == "settling")       settling = first;
                else if (name == "noise_sampling") noise_sampling = first;
                else if (name == "noise_residue")  noise_residue = first;
                else if (name == "ota_error") begin
                    if (fields != 3) $fatal(1, "adc_model: ota_error needs an output and an error");
                    if (error_points == MAX_POINTS) $fatal(1, "adc_model: more than %0d ota_error points", MAX_POINTS);
                    if (error_points > 0 && first <= error_out[error_points - 1])
                        $fatal(1, "adc_model: ota_error outputs must rise");
                    error_out[error_points] = first;
                    error_in[error_points]  = second;
                    error_points++;
                end
                else $fatal(1, "adc_model: unknown parameter %s", name);
            end
            $fclose(file);
        end
    end

endmodule
