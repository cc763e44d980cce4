// Overload detector of the second quantiser. It counts equal full-scale
// codes of y2 (+2 or -2) and, on the twelfth in a row, raises
// modulator_reset for exactly two clock cycles to empty both integrators.
// Codes registered while the pulse runs are ignored, so the count starts
// again with the first code after it. The pulse is also held high during
// the logic reset, so the modulator leaves reset with empty integrators.
module overload_detector #(
    parameter int RUN_LENGTH   = 12,
    parameter int PULSE_LENGTH = 2
) (
    input  logic              clk,
    input  logic              reset,
    input  logic              code_loaded,
    input  logic signed [2:0] y2,
    output logic              modulator_reset
);

    localparam int RUN_WIDTH   = $clog2(RUN_LENGTH + 1);
    localparam int PULSE_WIDTH = $clog2(PULSE_LENGTH + 1);

    logic                   positive;
    logic                   negative;
    logic [RUN_WIDTH-1:0]   run;
    logic                   run_positive;
    logic [RUN_WIDTH-1:0]   count;
    logic [PULSE_WIDTH-1:0] pulse_age;

    assign positive = y2 == 3'sd2;
    assign negative = y2 == -3'sd2;
    assign count = (run != 0 && run_positive == positive) ? run + 1'b1 : RUN_WIDTH'(1);

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            run             <= '0;
            run_positive    <= 1'b0;
            pulse_age       <= PULSE_WIDTH'(PULSE_LENGTH - 1);
            modulator_reset <= 1'b1;
        end else if (modulator_reset) begin
            run       <= '0;
            pulse_age <= pulse_age + 1'b1;
            if (pulse_age == PULSE_WIDTH'(PULSE_LENGTH - 1)) begin
                modulator_reset <= 1'b0;
            end
        end else if (code_loaded && (positive || negative)) begin
            run_positive <= positive;
            if (count == RUN_WIDTH'(RUN_LENGTH)) begin
                run             <= '0;
                pulse_age       <= '0;
                modulator_reset <= 1'b1;
            end else begin
                run <= count;
            end
        end else begin
            run <= '0;
        end
    end

endmodule
