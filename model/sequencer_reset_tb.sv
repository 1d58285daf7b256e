// Reset test of the sequencer inside the converter model: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 1.0e9 / 24.0e6;
    localparam int  WIDTH = 14;

    logic       clk = 1'b0;
    logic       rst_n;              // unknown until asserted at time zero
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

    // OUTPUTS
    // Read straight from the sequencer's ports, code in bits 9 to 0.
    function automatic logic [WIDTH-1:0] outputs;
        return {model.sequencer.sample_next, model.sequencer.amplify_next, model.sequencer.swap_next,
                model.sequencer.valid, model.sequencer.code};
    endfunction

    function automatic string bit_name(input int index);
        if (index < 10) return $sformatf("code[%0d]", index);
        if (index == 10) return "valid";
        if (index == 11) return "swap_next";
        if (index == 12) return "amplify_next";
        return "sample_next";
    endfunction

    function automatic logic [WIDTH-1:0] unknown_bits(input logic [WIDTH-1:0] value);
        logic [WIDTH-1:0] unknown;
        for (int i = 0; i < WIDTH; i++) unknown[i] = value[i] !== 1'b0 && value[i] !== 1'b1;
        return unknown;
    endfunction

    // CHECK AT EVERY CLOCK EDGE
    logic [WIDTH-1:0] seen_unknown = '0;
    bit               armed = 1'b0;
    int               checks = 0;

    task automatic check_outputs(input string when);
        logic [WIDTH-1:0] value, unknown;
        checks++;
        value   = outputs();
        unknown = unknown_bits(value);
        for (int i = 0; i < WIDTH; i++)
            if (unknown[i] && !seen_unknown[i])
                $display("UNKNOWN %t %s: %s is %b after reset", $realtime, when, bit_name(i), value[i]);
        seen_unknown = seen_unknown | unknown;
    endtask

    always @(clk) if (armed) check_outputs(clk ? "rising edge" : "falling edge");

    // INPUTS
    // A new input at every conversion, overrange included, so that the code
    // takes many values.
    real levels [6] = '{0.3, -0.25, 0.13, 0.6, -0.6, 0.0};

    initial begin
        forever begin
            foreach (levels[k]) begin
                vin = levels[k];
                repeat (12) @(posedge clk);
            end
        end
    end

    // RESET SEQUENCE
    initial begin
        logic [WIDTH-1:0] before_reset;

        $timeformat(-9, 3, " ns", 0);

        // The registers start unknown in Icarus. The same check must see
        // that, or it could never see a register that reset leaves out.
        before_reset = unknown_bits(outputs());
        $display("unknown output bits before reset: %0d of %0d", $countones(before_reset), WIDTH);
        if (before_reset !== '1)
            $fatal(1, "sequencer_reset_tb: outputs known before reset (%b), a missing reset could not be seen",
                   outputs());

        // Asserted after the other processes have started at time zero, so
        // that they see the edge.
        #0 rst_n = 1'b0;
        armed = 1'b1;

        repeat (4) @(posedge clk);
        #(PERIOD / 4.0) rst_n = 1'b1;

        // Again in phase 6 of the fourth conversion, held for two clocks
        repeat (3 + 3 * 12 + 6) @(posedge clk);
        #(PERIOD / 4.0) rst_n = 1'b0;
        #1 check_outputs("reset assertion");
        repeat (2) @(posedge clk);
        #(PERIOD / 2.0) rst_n = 1'b1;

        repeat (3 + 3 * 12 + 2) @(posedge clk);
        #(PERIOD / 4.0) check_outputs("end");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
