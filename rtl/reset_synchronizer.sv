// Asynchronous assertion, release on the second rising edge of clk
module reset_synchronizer (
    input  logic clk,
    input  logic reset_n,
    output logic reset
);

    logic [1:0] stages;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            stages <= 2'b00;
        end else begin
            stages <= {stages[0], 1'b1};
        end
    end

    assign reset = ~stages[1];

endmodule
