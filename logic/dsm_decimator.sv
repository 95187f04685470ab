// dsm demodulator and sinc2 decimator

`timescale 1ns / 1ps

module dsm_decimator #(
    parameter int R = 128,
    parameter int WIDTH = 16
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    out_bit,
    input  logic                    chop_bit,
    output logic signed [WIDTH-1:0] data,
    output logic                    valid
);

    // R must be a power of two, since the phase counter wraps at 2^PHASE_BITS
    localparam int PHASE_BITS = $clog2(R);

    // The integrators and combs wrap modulo 2^WIDTH. This is exact because every full output
    // lies within -R*R .. +R*R, which WIDTH = 16 holds.
    logic signed [WIDTH-1:0] sum1, sum2;
    logic signed [WIDTH-1:0] sum2_last, comb1_last;
    logic signed [WIDTH-1:0] demodulated, sum1_next, sum2_next, comb1, comb2;
    logic [PHASE_BITS-1:0]   phase;
    logic                    primed;

    // demodulate: d = s v is +1 when OUT and CHOP differ
    assign demodulated = (out_bit ^ chop_bit) ? WIDTH'(1) : -WIDTH'(1);

    // integrate at fs
    assign sum1_next   = sum1 + demodulated;
    assign sum2_next   = sum2 + sum1_next;

    // comb at fs / R
    assign comb1       = sum2_next - sum2_last;
    assign comb2       = comb1 - comb1_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum1       <= '0;
            sum2       <= '0;
            sum2_last  <= '0;
            comb1_last <= '0;
            phase      <= '0;
            primed     <= 1'b0;
            data       <= '0;
            valid      <= 1'b0;
        end else begin
            sum1  <= sum1_next;
            sum2  <= sum2_next;
            phase <= phase + 1'b1;
            valid <= 1'b0;

            // Decimate on sample k R + 2R - 2. The first such sample (R - 2) only fills the
            // combs, since its window would reach back before reset.
            if (phase == PHASE_BITS'(R - 2)) begin
                sum2_last  <= sum2_next;
                comb1_last <= comb1;
                primed     <= 1'b1;
                if (primed) begin
                    data  <= comb2;
                    valid <= 1'b1;
                end
            end
        end
    end

endmodule
