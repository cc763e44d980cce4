`timescale 1ns/1ps

// Self-checking testbench of mash_logic around the modulator model. The
// reference below forms y, the sinc3 words, the over-range flag and the
// overload reset from the same codes, plainly and without the RTL.
module logic_tb;

    localparam int FULL_SCALE = 4096;
    localparam int LENGTH = 16;
    localparam int SPAN = 3 * LENGTH - 2;
    localparam int RUN_LENGTH = 12;
    localparam int SETTLE_CYCLES = 48;
    localparam int MAX_SAMPLES = 16384;

    // fast mode at 10 MHz, economy at 2.5 MHz
    real half_period = 50.0;
    logic clk = 1'b0;
    logic reset_n;
    real x = 0.0;

    wire y1_0, y1_1, y2_0, y2_1, y2_2, y2_3;
    wire modulator_reset;
    wire signed [16:0] word;
    wire word_valid;
    wire over_range;

    mash_model modulator (
        .clk(clk), .rst(modulator_reset), .x(x),
        .y1_0(y1_0), .y1_1(y1_1), .y2_0(y2_0), .y2_1(y2_1), .y2_2(y2_2), .y2_3(y2_3)
    );

    mash_logic dut (
        .clk(clk), .reset_n(reset_n),
        .y1_0(y1_0), .y1_1(y1_1), .y2_0(y2_0), .y2_1(y2_1), .y2_2(y2_2), .y2_3(y2_3),
        .modulator_reset(modulator_reset), .word(word), .word_valid(word_valid),
        .over_range(over_range)
    );

    always #(half_period) clk = ~clk;

    // sinc3 taps: a box of 16 convolved with itself twice
    integer taps [0:SPAN-1];
    integer box [0:2*LENGTH-2];

    initial begin
        for (int k = 0; k < 2 * LENGTH - 1; k++) begin
            box[k] = 0;
            for (int j = 0; j < LENGTH; j++) begin
                if (k - j >= 0 && k - j < LENGTH) box[k] += 1;
            end
        end
        for (int k = 0; k < SPAN; k++) begin
            taps[k] = 0;
            for (int j = 0; j < 2 * LENGTH - 1; j++) begin
                if (k - j >= 0 && k - j < LENGTH) taps[k] += box[j];
            end
        end
    end

    // reference state
    integer edge_count = 0;
    integer released_edges = 0;
    integer codes = 0;
    integer y1_level [0:MAX_SAMPLES-1];
    integer y2_level [0:MAX_SAMPLES-1];
    integer y_sample [0:MAX_SAMPLES-1];
    integer streak = 0;
    integer rst_until = 0;
    integer ignore_until = 0;
    integer last_rst_edge = 0;
    logic expected_rst = 1'b1;
    logic expected_valid = 1'b0;
    logic expected_over = 1'b0;
    integer expected_word = 0;

    // tallies
    integer failures = 0;
    integer unknown_after_reset = 0;
    integer released = 0;
    integer pulses_positive = 0;
    integer pulses_negative = 0;
    integer words = 0;
    integer words_beyond = 0;
    integer words_clean = 0;

    // DC readings of the reference words
    logic dc_window = 1'b0;
    real dc_input = 0.0;
    real dc_sum = 0.0;
    integer dc_words = 0;
    real dc_error_max = 0.0;

    function automatic integer level1(input logic b0, input logic b1);
        return b0 + b1 - 1;
    endfunction

    function automatic integer level2(input logic b0, b1, b2, b3);
        return b0 + b1 + b2 + b3 - 2;
    endfunction

    function automatic integer sinc3_word(input integer last);
        integer sum;
        sum = 0;
        for (int k = 0; k < SPAN; k++) begin
            if (last - k >= 1) sum += taps[k] * y_sample[last - k];
        end
        return sum;
    endfunction

    // reference, one step per rising edge; the logic leaves reset on the
    // third edge that sees reset_n high and registers its first code there
    always @(posedge clk) begin
        edge_count++;
        if (reset_n) begin
            released_edges++;
        end else begin
            released_edges = 0;
        end

        if (expected_rst) last_rst_edge = edge_count;
        expected_valid = 1'b0;

        if (released_edges < 3) begin
            codes = 0;
            streak = 0;
            rst_until = edge_count;
            ignore_until = 0;
            expected_rst = 1'b1;
            expected_word = 0;
            expected_over = 1'b0;
        end else begin
            // code and sample
            if (codes >= MAX_SAMPLES) begin
                $display("logic_tb: more than %0d codes after one reset", MAX_SAMPLES);
                $fatal(1);
            end
            y1_level[codes] = level1(y1_0, y1_1);
            y2_level[codes] = level2(y2_0, y2_1, y2_2, y2_3);
            if (codes >= 1) begin
                y_sample[codes] = y1_level[codes] + 2 * (y2_level[codes] - y2_level[codes - 1]);
            end

            // word ending on sample 16m, loaded two edges after its last code
            if (codes >= LENGTH + 2 && (codes - 2) % LENGTH == 0) begin
                expected_word = sinc3_word(codes - 2);
                expected_valid = 1'b1;
                expected_over = expected_word > FULL_SCALE || expected_word < -FULL_SCALE;
                if (expected_over) words_beyond++;
                if (edge_count - last_rst_edge <= SETTLE_CYCLES) begin
                    expected_over = 1'b1;
                end else if (!expected_over) begin
                    words_clean++;
                end
                words++;
                if (dc_window) begin
                    dc_sum += expected_word;
                    dc_words++;
                end
            end

            // overload: the code registered on the previous edge
            if (codes >= 1 && edge_count > ignore_until) begin
                if (y2_level[codes - 1] == 2) begin
                    streak = streak > 0 ? streak + 1 : 1;
                end else if (y2_level[codes - 1] == -2) begin
                    streak = streak < 0 ? streak - 1 : -1;
                end else begin
                    streak = 0;
                end
                if (streak == RUN_LENGTH || streak == -RUN_LENGTH) begin
                    if (streak > 0) pulses_positive++;
                    else pulses_negative++;
                    rst_until = edge_count + 1;
                    ignore_until = edge_count + 2;
                    streak = 0;
                end
            end
            expected_rst = edge_count <= rst_until;
            codes++;
        end
    end

    // comparison and unknown bits, between rising edges; Icarus's $isunknown
    // is true for any concatenation, so the bits are reduced by XOR instead
    wire [19:0] outputs = {modulator_reset, word, word_valid, over_range};

    always @(negedge clk) begin
        if (released) begin
            if (^outputs === 1'bx) unknown_after_reset++;
            if (modulator_reset !== expected_rst || word_valid !== expected_valid
                || word !== 17'(expected_word) || over_range !== expected_over) begin
                failures++;
                if (failures <= 10) begin
                    $display("logic_tb: cycle %0d: rst %b/%b valid %b/%b word %0d/%0d over %b/%b (logic/reference)",
                             edge_count, modulator_reset, expected_rst, word_valid, expected_valid,
                             word, expected_word, over_range, expected_over);
                end
            end
        end
    end

    always @(posedge clk) begin
        if (released && ^outputs === 1'bx) unknown_after_reset++;
    end

    // stimulus
    task automatic cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    task automatic logic_reset(input integer count);
        @(negedge clk);
        #10 reset_n = 1'b0;
        cycles(count);
        @(negedge clk);
        #10 reset_n = 1'b1;
        released = 1;
    endtask

    task automatic dc(input real level, input integer count);
        real error;
        x = level;
        cycles(count / 2);
        dc_sum = 0.0;
        dc_words = 0;
        dc_input = level;
        dc_window = 1'b1;
        cycles(count - count / 2);
        dc_window = 1'b0;
        if (dc_words == 0) begin
            failures++;
        end else begin
            error = 100.0 * (dc_sum / dc_words / FULL_SCALE - dc_input);
            if (error < 0.0) error = -error;
            if (error > dc_error_max) dc_error_max = error;
        end
    endtask

    task automatic sine(input real amplitude, input integer period_cycles, input integer count);
        for (int n = 0; n < count; n++) begin
            @(negedge clk);
            x = amplitude * $sin(2.0 * 3.14159265358979 * n / period_cycles);
        end
    endtask

    integer pulses;

    // a measured parameter file for the model, else the ideal loop
    string params;

    initial begin
        if ($value$plusargs("params=%s", params)) modulator.load(params);

        // outputs must be known while reset_n is low, before any clock edge
        reset_n = 1'b0;
        #1;
        if (^outputs === 1'bx) begin
            $display("logic_tb: outputs unknown during reset");
            unknown_after_reset++;
        end
        cycles(4);
        logic_reset(0);

        // DC levels, both signs
        dc(0.0, 400);
        dc(0.5, 400);
        dc(-0.7, 400);
        dc(0.9, 400);

        // sine at -6 dBFS
        sine(0.5, 160, 960);

        // overload beyond full scale, then back in range
        x = 1.3;
        cycles(300);
        dc(0.25, 400);
        x = -1.3;
        cycles(300);
        dc(-0.25, 400);

        // logic reset in the middle of a sine
        fork
            sine(0.8, 96, 480);
            begin
                cycles(200);
                logic_reset(5);
            end
        join
        dc(0.0, 400);

        // single overload pulses at every phase of the decimation, each
        // followed by in-range words, so the end of the flag's window shows
        for (int phase = 0; phase < LENGTH; phase++) begin
            pulses = pulses_positive + pulses_negative;
            x = phase % 2 ? -1.5 : 1.5;
            while (pulses_positive + pulses_negative == pulses) @(posedge clk);
            x = 0.2;
            cycles(100 + phase);
        end

        // a sine that crosses full scale now and then
        sine(1.1, 320, 960);
        dc(0.1, 400);

        // economy mode, with an overload of each sign
        @(posedge clk);
        half_period = 200.0;
        dc(-0.4, 400);
        x = 1.2;
        cycles(100);
        x = -1.2;
        cycles(100);
        sine(0.7, 128, 512);
        dc(0.6, 400);

        if (pulses_positive == 0 || pulses_negative == 0) begin
            $display("logic_tb: the overload reset fired %0d times positive and %0d negative",
                     pulses_positive, pulses_negative);
            failures++;
        end
        if (words_beyond == 0 || words_clean == 0) begin
            $display("logic_tb: over_range was never exercised both ways");
            failures++;
        end
        if (dc_error_max > 1.0) begin
            $display("logic_tb: a DC reading is %.3f %% FS off its input", dc_error_max);
            failures++;
        end

        $display("cycles = %0d", edge_count);
        $display("words = %0d", words);
        $display("overload_pulses_positive = %0d", pulses_positive);
        $display("overload_pulses_negative = %0d", pulses_negative);
        $display("dc_error_max_pct_fs = %.4f", dc_error_max);
        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

endmodule
