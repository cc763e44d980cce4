`timescale 1ns/1ps

// Runs the model on one input value a cycle and writes the six code bits
// of every cycle. The logic's overload rule is played here as well: two
// cycles of rst after 12 equal quantiser-2 codes of +2 or -2.
module model_tb;

    string params = "";
    string stimulus;
    string codes;
    real period = 100.0;

    logic clk = 1'b0;
    logic rst = 1'b1;
    real x = 0.0;
    wire y1_0, y1_1, y2_0, y2_1, y2_2, y2_3;

    integer input_file;
    integer output_file;
    integer cycles = 0;
    integer resets = 0;
    integer run = 0;
    integer last = 0;
    integer pulse = 0;
    integer level;
    real value;

    mash_model model (
        .clk(clk), .rst(rst), .x(x),
        .y1_0(y1_0), .y1_1(y1_1), .y2_0(y2_0), .y2_1(y2_1), .y2_2(y2_2), .y2_3(y2_3)
    );

    initial begin
        if ($value$plusargs("params=%s", params)) model.load(params);
        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("codes=%s", codes)) begin
            $display("model_tb: +stimulus=FILE and +codes=FILE are needed");
            $fatal(1);
        end
        void'($value$plusargs("period=%f", period));
        input_file = $fopen(stimulus, "r");
        output_file = $fopen(codes, "w");
        if (input_file == 0 || output_file == 0) begin
            $display("model_tb: cannot open %s or %s", stimulus, codes);
            $fatal(1);
        end

        // two cycles of reset, then one input value a cycle
        repeat (2) begin
            clk = 1'b1;
            #(period / 2) clk = 1'b0;
            #(period / 2);
        end
        rst = 1'b0;
        while ($fscanf(input_file, "%f\n", value) == 1) begin
            x = value;
            clk = 1'b1;
            #(period / 2) clk = 1'b0;
            #(0.45 * period);
            level = y2_0 + y2_1 + y2_2 + y2_3 - 2;
            $fdisplay(output_file, "%0d %0d %0d %0d %0d %0d", y1_0, y1_1, y2_0, y2_1, y2_2, y2_3);
            cycles = cycles + 1;

            // overload rule, ahead of the next fall
            if (pulse > 0) begin
                pulse = pulse - 1;
                rst = (pulse > 0);
                run = 0;
            end else if ((level == 2 || level == -2) && level == last) begin
                run = run + 1;
                if (run >= 12) begin
                    resets = resets + 1;
                    $display("reset_at = %0d", cycles);
                    rst = 1'b1;
                    pulse = 2;
                    run = 0;
                end
            end else begin
                run = (level == 2 || level == -2) ? 1 : 0;
            end
            last = level;
            #(0.05 * period);
        end
        $fclose(output_file);
        $display("cycles = %0d", cycles);
        $display("resets = %0d", resets);
        $finish;
    end

endmodule
