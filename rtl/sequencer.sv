// Phase sequencer and redundant-digit accumulator of the algorithmic ADC.
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic       sample_next,
    output logic       amplify_next,
    output logic       swap_next,
    output logic [9:0] code,
    output logic       valid
);

    localparam logic [3:0] LAST_PHASE = 4'd11;

    logic [1:0]         reset_sync;
    logic               reset_n;
    logic [3:0]         phase;
    logic [3:0]         phase_next;
    logic [3:0]         phase_after;
    logic signed [11:0] accumulator;
    logic signed [11:0] raw;
    logic signed [1:0]  digit;
    logic [12:0]        offset_raw;
    logic               converting;     // a whole frame of digits has started

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // PHASE COUNTER
    // The counter rests at the last phase in reset, so the first edge after
    // release starts phase 0 and the state outputs show phase 0 meanwhile.
    assign phase_next  = (phase == LAST_PHASE) ? 4'd0 : phase + 4'd1;
    assign phase_after = (phase_next == LAST_PHASE) ? 4'd0 : phase_next + 4'd1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) phase <= LAST_PHASE;
        else          phase <= phase_next;
    end

    // STATE OF THE COMING PHASE
    // Swap stays low while sampling because C3 is the load then.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sample_next  <= 1'b1;
            amplify_next <= 1'b0;
            swap_next    <= 1'b0;
        end else begin
            sample_next  <= (phase_after <= 4'd1);
            amplify_next <= (phase_after >= 4'd2);
            swap_next    <= (phase_after >= 4'd2) && phase_after[0];
        end
    end

    // DIGIT DECODE
    always_comb begin
        case ({cmp_hi, cmp_lo})
            2'b10:   digit = 2'sd1;
            2'b01:   digit = -2'sd1;
            default: digit = 2'sd0;
        endcase
    end

    assign raw        = (accumulator <<< 1) + 12'(digit);
    assign offset_raw = 13'(raw) + 13'd2050;

    // ACCUMULATOR AND OUTPUT CODE
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            accumulator <= '0;
            converting  <= 1'b0;
            code        <= '0;
            valid       <= 1'b0;
        end else begin
            valid <= 1'b0;
            case (phase_next)
                4'd0: begin
                    if (converting) begin
                        code  <= offset_raw[12] ? 10'd1023 : offset_raw[11:2];
                        valid <= 1'b1;
                    end
                end
                4'd1: ;                 // decision of phase 0 unused
                4'd2: begin
                    accumulator <= 12'(digit);
                    converting  <= 1'b1;
                end
                default: accumulator <= raw;
            endcase
        end
    end

endmodule
