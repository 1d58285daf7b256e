// Self-checking testbench of the sequencer running inside the converter model.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 1.0e9 / 24.0e6;
    localparam real VREF   = 0.4;
    localparam real LSB    = 2.0 * VREF / 1024.0;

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

    always #(PERIOD / 2.0) clk = ~clk;

    // RESULTS
    string case_name = "start";
    int    failures = 0;
    int    checks = 0;
    int    case_codes = 0;          // codes checked in the running case

    task automatic check(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL %t %s: %s", $realtime, case_name, what);
        end
    endtask

    task automatic start_case(input string name);
        case_name  = name;
        case_codes = 0;
        $display("case %s", name);
    endtask

    task automatic end_case;
        check(case_codes > 0, "no code was checked in this case, expected at least one");
    endtask

    // DIGITS
    function automatic int digit_of(input logic [1:0] decision);
        case (decision)
            2'b10:   return 1;
            2'b01:   return -1;
            default: return 0;
        endcase
    endfunction

    function automatic string symbol_of(input logic [1:0] decision);
        case (decision)
            2'b10:   return "+";
            2'b01:   return "-";
            2'b11:   return "b";
            default: return "0";
        endcase
    endfunction

    function automatic int clamp_code(input int value);
        return value < 0 ? 0 : value > 1023 ? 1023 : value;
    endfunction

    function automatic int quantised(input real voltage);
        return clamp_code($floor(voltage / LSB + 512.5));
    endfunction

    // REFERENCE FRAME
    // Counted from the release of rst_n alone, so that it does not lean on
    // the sequencer's own counter. Edge 3 after the release starts phase 0.
    int         edges_since_release = 0;
    int         phase = -1;         // -1 in reset and until the first phase 0
    int         raw = 0;
    string      pattern = "";
    int         both_decisions = 0;
    event       frame_start;
    event       conversion_done;

    // Last conversion whose code came out
    int         conversions = 0;
    logic [9:0] last_code;
    string      last_pattern;
    real        last_sampled;

    function automatic string phase_name(input int value);
        if (value < 0) return "reset";
        return $sformatf("phase %0d", value);
    endfunction

    // Samples 1 ns after each rising edge, when the sequencer's registers
    // and the model have settled. The decisions read here were taken at the
    // falling edge of the phase that just ended.
    always @(posedge clk) begin
        int         ending, coming, expected;
        logic [1:0] decision;
        bit         result_due;
        logic [2:0] state, want;

        #1;
        ending     = phase;
        result_due = 1'b0;
        if (!rst_n) begin
            edges_since_release = 0;
            phase = -1;
        end else begin
            if (ending >= 1) begin
                decision = {model.cmp_hi, model.cmp_lo};
                raw      = raw + digit_of(decision) * (1 << (11 - ending));
                pattern  = {pattern, symbol_of(decision)};
                if (decision == 2'b11) both_decisions++;
                if (ending == 11) begin
                    expected   = clamp_code((raw + 2050) >>> 2);
                    result_due = 1'b1;
                end
            end
            edges_since_release++;
            phase = edges_since_release >= 3 ? (edges_since_release - 3) % 12 : -1;
        end

        // State of the coming phase
        coming = phase < 0 ? 0 : (phase + 1) % 12;
        want   = {coming <= 1, coming >= 2, coming >= 2 && coming % 2 == 1};
        state  = {model.sequencer.sample_next, model.sequencer.amplify_next, model.sequencer.swap_next};
        check(state === want, $sformatf("%s: sample_next amplify_next swap_next %b, expected %b for phase %0d",
                                        phase_name(phase), state, want, coming));

        // Valid and code
        check(model.sequencer.valid === result_due, $sformatf("%s: valid %b, expected %b",
                                                              phase_name(phase), model.sequencer.valid, result_due));
        if (result_due) begin
            check(model.sequencer.code === 10'(expected),
                  $sformatf("code %0d, expected %0d from the digits %s", model.sequencer.code, expected, pattern));
            case_codes++;
            last_code     = model.sequencer.code;
            last_pattern  = pattern;
            last_sampled  = sampled;
            conversions++;
            -> conversion_done;
        end

        if (phase == 0) begin
            raw     = 0;
            pattern = "";
            -> frame_start;
        end
    end

    // ASYNCHRONOUS ASSERTION
    always @(negedge rst_n) begin
        edges_since_release = 0;
        phase   = -1;
        raw     = 0;
        pattern = "";
        #1;
        if ($realtime > 1.5)
            check({model.sequencer.sample_next, model.sequencer.amplify_next, model.sequencer.swap_next,
                   model.sequencer.valid} === 4'b1000,
                  $sformatf("at reset: sample_next amplify_next swap_next valid %b, expected 1000",
                            {model.sequencer.sample_next, model.sequencer.amplify_next,
                             model.sequencer.swap_next, model.sequencer.valid}));
    end

    // STIMULUS HELPERS
    // Applies an input from the next phase 0 and waits for the codes of
    // that many conversions.
    task automatic convert(input real voltage, input int count);
        @(frame_start);
        vin = voltage;
        repeat (count) @(conversion_done);
    endtask

    // The known answer of the last conversion, besides the monitor's check
    // against its own digits.
    task automatic expect_result(input string want_pattern, input int want_code);
        check(last_pattern == want_pattern,
              $sformatf("digits %s, expected %s", last_pattern, want_pattern));
        check(last_code === 10'(want_code), $sformatf("code %0d, expected %0d", last_code, want_code));
    endtask

    task automatic known_answer(input string name, input real voltage, input string want_pattern,
                                input int want_code);
        start_case(name);
        convert(voltage, 2);
        expect_result(want_pattern, want_code);
        end_case;
    endtask

    task automatic release_reset;
        repeat (3) @(posedge clk);
        #(PERIOD / 4.0) rst_n = 1'b1;
    endtask

    function automatic int count_symbols(input string text, input byte symbol);
        int count = 0;
        for (int i = 0; i < text.len(); i++) if (text[i] == symbol) count++;
        return count;
    endfunction

    // IDEAL CONVERTER
    real overrange [4] = '{0.401, 0.45, 0.6, 1.0};

    task automatic ideal_cases;
        logic [9:0] code_before;
        int         previous, ideal;
        real        voltage;
        int         steps;

        // Digit patterns
        known_answer("zero_digits", 0.0, "00000000000", 512);
        known_answer("all_plus", VREF, "+++++++++++", 1023);
        known_answer("all_minus", -VREF, "-----------", 0);
        known_answer("alternating_plus", VREF / 3.0, "+-+-+-+-+-+", 683);
        known_answer("alternating_minus", -VREF / 3.0, "-+-+-+-+-+-", 341);
        known_answer("first_digit_plus", VREF / 2.0, "+0000000000", 768);
        known_answer("first_digit_minus", -VREF / 2.0, "-0000000000", 256);
        known_answer("last_digits", 0.13 / 256.0, "00000000+-+", 513);

        // Consecutive conversions far apart, so that the accumulator must
        // restart from each new first digit.
        start_case("full_swings");
        for (int k = 0; k < 6; k++) begin
            convert(k % 2 ? -0.35 : 0.35, 1);
            if (k > 0) check(last_code === (k % 2 ? 10'd64 : 10'd960),
                             $sformatf("code %0d after a full swing, expected %0d",
                                       last_code, k % 2 ? 64 : 960));
        end
        end_case;

        // Overrange
        start_case("overrange_high");
        foreach (overrange[k]) begin
            convert(overrange[k], 2);
            expect_result("+++++++++++", 1023);
        end
        end_case;

        start_case("overrange_low");
        foreach (overrange[k]) begin
            convert(-overrange[k], 2);
            expect_result("-----------", 0);
        end
        end_case;

        // Reset pulse in every phase
        // The pulse is asserted a quarter and released three quarters into
        // the phase. The first code after it must match the code that the
        // same input gave before.
        for (int p = 0; p < 12; p++) begin
            start_case($sformatf("reset_in_phase_%0d", p));
            voltage = -0.37 + 0.067 * p;
            convert(voltage, 2);
            code_before = last_code;
            @(frame_start);
            repeat (p) @(posedge clk);
            #(PERIOD / 4.0) rst_n = 1'b0;
            #(PERIOD / 2.0) rst_n = 1'b1;
            @(conversion_done);
            check(last_code === code_before, $sformatf("first code after reset %0d, expected %0d as before it",
                                                       last_code, code_before));
            @(conversion_done);
            end_case;
        end

        // Reset held across several phases of a conversion
        // Released 2 ns before a rising edge, so the synchroniser takes it
        // at that edge.
        start_case("reset_held_mid_conversion");
        convert(0.21, 2);
        code_before = last_code;
        @(frame_start);
        repeat (6) @(posedge clk);
        #(PERIOD / 4.0) rst_n = 1'b0;
        repeat (7) @(posedge clk);
        #(PERIOD - 2.0) rst_n = 1'b1;
        @(conversion_done);
        check(last_code === code_before, $sformatf("first code after reset %0d, expected %0d as before it",
                                                   last_code, code_before));
        convert(-0.05, 2);
        end_case;

        // Slow ramp over the full range and beyond
        // Each conversion holds its own input, 0.9 LSB above the last.
        start_case("ramp");
        steps    = 1200;
        previous = -1;
        for (int k = 0; k <= steps; k++) begin
            @(frame_start);
            if (k > 0) begin
                ideal = quantised(last_sampled);
                check(int'(last_code) >= previous, $sformatf("ramp code %0d after %0d", last_code, previous));
                check(int'(last_code) <= ideal + 1 && int'(last_code) >= ideal - 1,
                      $sformatf("ramp code %0d at %.6f V, expected %0d +/- 1 from an ideal quantiser",
                                last_code, last_sampled, ideal));
                previous = last_code;
            end
            if (k < steps) vin = -1.05 * VREF + 2.1 * VREF * k / (steps - 1);
        end
        check(previous == 1023, $sformatf("ramp ends at code %0d, expected 1023", previous));
        end_case;
    endtask

    // OVERLAPPING TRIP POINTS
    // The parameter file puts threshold_hi below threshold_lo, so both
    // comparators are high for an input between them.
    task automatic overlap_cases;
        int both_earlier;

        start_case("both_high_zero");
        check(model.threshold_hi < model.threshold_lo,
              $sformatf("threshold_hi %.3f V is not below threshold_lo %.3f V, no decision can have both high",
                        model.threshold_hi, model.threshold_lo));
        convert(0.0, 2);
        expect_result("bbbbbbbbbbb", 512);
        end_case;

        start_case("both_high_mixed");
        for (int k = 0; k < 2; k++) begin
            convert(k == 0 ? 0.03 : -0.02, 1);
            check(count_symbols(last_pattern, "b") > 0 && count_symbols(last_pattern, "b") < 11,
                  $sformatf("digits %s, expected both high in some phases and not in others", last_pattern));
        end
        end_case;

        start_case("overlap_ramp");
        both_earlier = both_decisions;
        for (int k = 0; k <= 240; k++) begin
            @(frame_start);
            if (k < 240) vin = -1.02 * VREF + 2.04 * VREF * k / 239;
        end
        check(both_decisions > both_earlier, "no decision had both comparators high");
        end_case;
    endtask

    // NON-IDEAL CONVERTER
    // Offsets, mismatch, settling and noise change the digits, and the
    // sequencer must still add whatever the comparators decided.
    task automatic nonideal_cases;
        start_case("nonideal_ramp");
        for (int k = 0; k <= 300; k++) begin
            @(frame_start);
            if (k < 300) vin = -1.03 * VREF + 2.06 * VREF * k / 299;
        end
        end_case;
    endtask

    // MAIN
    string group;

    initial begin
        #(4.0e6);
        $display("FAIL %t %s: the bench did not finish", $realtime, case_name);
        $fatal(1, "sequencer_tb: timeout");
    end

    initial begin
        $timeformat(-9, 3, " ns", 0);
        if (!$value$plusargs("group=%s", group)) group = "ideal";
        release_reset;

        if (group == "ideal")         ideal_cases;
        else if (group == "overlap")  overlap_cases;
        else if (group == "nonideal") nonideal_cases;
        else $fatal(1, "sequencer_tb: unknown group %s", group);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
