// Cancellation logic of the MASH 1-1 modulator. The six comparator codes are
// registered on the rising edge of clk and recombined as
// y = y1 + 2 (y2 - y2[n-1]), the first code after reset giving only y2[n-1].
// y is decimated by a sinc3 of length 16 to a word in which 4096 is 1 FS, and
// modulator_reset empties the loop after a run of full-scale y2 codes.
module mash_logic #(
    parameter int FULL_SCALE = 4096
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               y1_0,
    input  logic               y1_1,
    input  logic               y2_0,
    input  logic               y2_1,
    input  logic               y2_2,
    input  logic               y2_3,
    output logic               modulator_reset,
    output logic signed [16:0] word,
    output logic               word_valid,
    output logic               over_range
);

    localparam int SETTLE_CYCLES = 48;

    logic                     reset;
    logic [5:0]               code;
    logic                     code_loaded;
    logic signed [2:0]        y2_previous;
    logic                     previous_loaded;
    logic signed [1:0]        y1;
    logic signed [2:0]        y2;
    logic signed [4:0]        sample;
    logic [5:0]               quiet;

    reset_synchronizer synchronizer (
        .clk     (clk),
        .reset_n (reset_n),
        .reset   (reset)
    );

    // code registers; reset to the zero codes
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            code            <= 6'b001101;
            code_loaded     <= 1'b0;
            y2_previous     <= '0;
            previous_loaded <= 1'b0;
        end else begin
            code            <= {y2_3, y2_2, y2_1, y2_0, y1_1, y1_0};
            code_loaded     <= 1'b1;
            y2_previous     <= y2;
            previous_loaded <= code_loaded;
        end
    end

    // thermometer codes to levels, then the cancellation filter
    assign y1 = 2'(code[0]) + 2'(code[1]) - 2'sd1;
    assign y2 = 3'(code[2]) + 3'(code[3]) + 3'(code[4]) + 3'(code[5]) - 3'sd2;
    assign sample = 5'(y1) + 5'(2 * (5'(y2) - 5'(y2_previous)));

    overload_detector detector (
        .clk             (clk),
        .reset           (reset),
        .code_loaded     (code_loaded),
        .y2              (y2),
        .modulator_reset (modulator_reset)
    );

    // clock edges since modulator_reset was last high, up to the filter span
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            quiet <= '0;
        end else if (modulator_reset) begin
            quiet <= '0;
        end else if (quiet != SETTLE_CYCLES) begin
            quiet <= quiet + 1'b1;
        end
    end

    sinc3_decimator #(
        .IN_WIDTH    (5),
        .LENGTH_LOG2 (4),
        .FULL_SCALE  (FULL_SCALE)
    ) decimator (
        .clk          (clk),
        .reset        (reset),
        .sample       (sample),
        .sample_valid (previous_loaded),
        .disturbed    (modulator_reset || quiet != SETTLE_CYCLES),
        .word         (word),
        .word_valid   (word_valid),
        .over_range   (over_range)
    );

endmodule
