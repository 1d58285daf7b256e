// Drives the sequencer with one digit pattern per conversion and logs every clock.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 41.667;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp_hi = 1'b0;
    logic       cmp_lo = 1'b0;
    logic       sample_next, amplify_next, swap_next, valid;
    logic [9:0] code;

    string      digits;
    integer     conversions;
    integer     release_edge;
    integer     reset_at;
    integer     edge_count = 0;
    integer     phase;
    byte        symbol;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // STIMULUS
    // Phase 0 gets both decisions high, which the sequencer must ignore.
    initial begin
        if (!$value$plusargs("digits=%s", digits)) digits = "zzzzzzzzzzz";
        if (!$value$plusargs("conversions=%d", conversions)) conversions = 3;
        if (digits.len() != 11) $fatal(1, "digits must hold 11 symbols, got '%s'", digits);
        if (!$value$plusargs("reset_at=%d", reset_at)) reset_at = 0;
        release_edge = 4;
        repeat (release_edge) @(posedge clk);
        #3 rst_n = 1'b1;

        // Reset in mid-frame lands between edges to show the asynchronous assertion.
        if (reset_at > release_edge) begin
            repeat (reset_at - release_edge) @(posedge clk);
            #10 rst_n = 1'b0;
            #1 $display("reset state %b%b%b valid %b", sample_next, amplify_next, swap_next, valid);
            release_edge = reset_at + 2;
            repeat (2) @(posedge clk);
            #3 rst_n = 1'b1;
        end
    end

    always @(negedge clk) begin
        phase = (edge_count - release_edge - 3) % 12;
        if (edge_count < release_edge + 3) phase = -1;
        symbol = (phase >= 1) ? digits[phase - 1] : "b";
        cmp_hi <= (symbol == "p" || symbol == "b");
        cmp_lo <= (symbol == "m" || symbol == "b");
    end

    // LOG
    always @(posedge clk) begin
        edge_count = edge_count + 1;
        #2 $display("edge %0d rst %b state %b%b%b valid %b code %0d",
                    edge_count, rst_n, sample_next, amplify_next, swap_next, valid, code);
        if (edge_count > release_edge + 3 + 12 * conversions + 2) $finish;
    end

endmodule
