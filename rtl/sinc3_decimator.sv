// Sinc3 decimator of length and decimation 2**LENGTH_LOG2, gain
// 2**(3*LENGTH_LOG2). Three integrators run at the sample rate and three
// differentiators at the word rate, in two's complement with wrap-around,
// which is exact because every true result fits in WIDTH bits. A word is
// loaded on the edge after its last sample is integrated.
module sinc3_decimator #(
    parameter int IN_WIDTH    = 5,
    parameter int LENGTH_LOG2 = 4,
    parameter int FULL_SCALE  = 4096,
    parameter int WIDTH       = IN_WIDTH + 3 * LENGTH_LOG2
) (
    input  logic                    clk,
    input  logic                    reset,
    input  logic signed [IN_WIDTH-1:0] sample,
    input  logic                    sample_valid,
    input  logic                    disturbed,
    output logic signed [WIDTH-1:0] word,
    output logic                    word_valid,
    output logic                    over_range
);

    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] next1, next2, next3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic [LENGTH_LOG2-1:0]  phase;
    logic                    dump;

    // integrators
    assign next1 = integrator1 + WIDTH'(sample);
    assign next2 = integrator2 + next1;
    assign next3 = integrator3 + next2;

    // differentiators
    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            phase       <= '0;
            dump        <= 1'b0;
        end else begin
            dump <= 1'b0;
            if (sample_valid) begin
                integrator1 <= next1;
                integrator2 <= next2;
                integrator3 <= next3;
                phase       <= phase + 1'b1;
                dump        <= &phase;
            end
        end
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            delay1     <= '0;
            delay2     <= '0;
            delay3     <= '0;
            word       <= '0;
            word_valid <= 1'b0;
            over_range <= 1'b0;
        end else begin
            word_valid <= dump;
            if (dump) begin
                delay1     <= integrator3;
                delay2     <= comb1;
                delay3     <= comb2;
                word       <= comb3;
                over_range <= disturbed || comb3 > FULL_SCALE || comb3 < -FULL_SCALE;
            end
        end
    end

endmodule
