`timescale 1ns/1ps

// Real-number model of the MASH 1-1 modulator with two-path inter-stage
// coupling. Every clk fall it reads x, runs both passive adders and
// quantisers, and updates both integrators by the loop equations, with the
// coefficients that the block runs measured: charge ratios of the capacitor
// array, integrator leakage and shortfall from the OTA gains, unfinished
// settling, comparator and input offsets, and per-cycle noise. The codes
// appear 20 ns after the fall, as the circuit's are valid 15 ns after it.
module mash_model #(
    parameter string PARAMS = ""
) (
    input  wire  clk,
    input  wire  rst,
    input  real  x,
    output logic y1_0,
    output logic y1_1,
    output logic y2_0,
    output logic y2_1,
    output logic y2_2,
    output logic y2_3
);

    // charge ratios to C_I1 and C_I2 (ideal: the plan's whole units)
    real a1 = 18.0 / 90.0;
    real c_fbp = 24.0 / 90.0;
    real c_fbe = 24.0 / 90.0;
    real c_fbo = 24.0 / 90.0;
    real b_x2 = 33.0 / 44.0;
    real b_v2 = 165.0 / 44.0;
    real b_dac2a = 66.0 / 44.0;
    real b_dac2b = 66.0 / 44.0;
    real h = 43.0 / 44.0;

    // finite OTA gain: pole of each integrator and shortfall of its transfer
    real pole1 = 1.0;
    real gain1 = 1.0;
    real pole2 = 1.0;
    real gain2 = 1.0;

    // settling left at the end of each phase, as a fraction of its step
    real settle1 = 0.0;
    real settle2_sample = 0.0;
    real settle2 = 0.0;

    // comparator offsets in units of each quantiser's input, input offset in FS
    real offset1_low = 0.0;
    real offset1_high = 0.0;
    real offset2 [0:3] = '{0.0, 0.0, 0.0, 0.0};
    real input_offset = 0.0;

    // rms noise per cycle: input-referred for stage 1, on v2 for stage 2
    real noise_x = 0.0;
    real noise_v2 = 0.0;
    integer seed = 1;

    // passive adders, not ratio critical, so nominal weights
    localparam real adder1_v1 = 5.0;
    localparam real adder2_x = 0.5;
    localparam real adder2_v1 = 2.5;
    localparam real adder2_v2 = 1.977273 / 1.5;

    real v1 = 0.0;
    real v2 = 0.0;
    real v2_sampled = 0.0;
    real v2_held = 0.0;
    real q1;
    real q2;
    real u;
    real target;
    integer y1;
    integer y2;
    logic [1:0] bits1;
    logic [3:0] bits2;
    integer half_a;
    integer half_b;
    logic odd = 1'b0;

    // parameter file: one "name value" pair a line; names are read into a
    // plain vector, because Icarus mishandles a case on a string variable
    task automatic load(input string path);
        integer file;
        integer count;
        reg [8*32-1:0] name;
        real value;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("mash_model: cannot open %s", path);
            $fatal(1);
        end
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2) begin
                if (name == "a1") a1 = value;
                else if (name == "c_fbp") c_fbp = value;
                else if (name == "c_fbe") c_fbe = value;
                else if (name == "c_fbo") c_fbo = value;
                else if (name == "b_x2") b_x2 = value;
                else if (name == "b_v2") b_v2 = value;
                else if (name == "b_dac2a") b_dac2a = value;
                else if (name == "b_dac2b") b_dac2b = value;
                else if (name == "h") h = value;
                else if (name == "pole1") pole1 = value;
                else if (name == "gain1") gain1 = value;
                else if (name == "pole2") pole2 = value;
                else if (name == "gain2") gain2 = value;
                else if (name == "settle1") settle1 = value;
                else if (name == "settle2_sample") settle2_sample = value;
                else if (name == "settle2") settle2 = value;
                else if (name == "offset1_low") offset1_low = value;
                else if (name == "offset1_high") offset1_high = value;
                else if (name == "offset2_0") offset2[0] = value;
                else if (name == "offset2_1") offset2[1] = value;
                else if (name == "offset2_2") offset2[2] = value;
                else if (name == "offset2_3") offset2[3] = value;
                else if (name == "input_offset") input_offset = value;
                else if (name == "noise_x") noise_x = value;
                else if (name == "noise_v2") noise_v2 = value;
                else if (name == "seed") seed = $rtoi(value);
                else begin
                    $display("mash_model: unknown parameter %0s in %s", name, path);
                    $fatal(1);
                end
            end else if (count > 0) begin
                $display("mash_model: unreadable line in %s", path);
                $fatal(1);
            end
        end
        $fclose(file);
    endtask

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    initial begin
        // mid codes, y1 = 0 and y2 = 0, until the first decision
        {y1_0, y1_1, y2_0, y2_1, y2_2, y2_3} = 6'b101100;
        if (PARAMS != "") load(PARAMS);
    end

    always @(negedge clk) begin
        // ph1: stage 1 samples x, the feedback capacitors sample v2 short
        // of OTA2's unfinished recovery
        u = x + input_offset + noise_x * gaussian();
        v2_sampled = (1.0 - settle2_sample) * v2;

        // quantiser 1: q1 = x + v1/a1, thresholds at -1/2 and +1/2
        q1 = u + adder1_v1 * v1;
        bits1[0] = q1 > -0.5 + offset1_low;
        bits1[1] = q1 > 0.5 + offset1_high;
        y1 = bits1[0] + bits1[1] - 1;

        // quantiser 2: q2 = d (q1 - y1) + p v2 / a2, thresholds at
        // -3/2, -1/2, +1/2, +3/2
        q2 = adder2_x * (u - y1) + adder2_v1 * v1 + adder2_v2 * v2_sampled;
        bits2[0] = q2 > -1.5 + offset2[0];
        bits2[1] = q2 > -0.5 + offset2[1];
        bits2[2] = q2 > 0.5 + offset2[2];
        bits2[3] = q2 > 1.5 + offset2[3];
        {y1_0, y1_1, y2_0, y2_1, y2_2, y2_3} <= #20 {bits1[0], bits1[1], bits2[0], bits2[1], bits2[2], bits2[3]};

        // DAC 2 is two three-level halves: y2_1 and y2_2 drive one, y2_0
        // and y2_3 the other
        half_a = bits2[1] + bits2[2] - 1;
        half_b = bits2[0] + bits2[3] - 1;
        y2 = half_a + half_b;

        // ph2, stage 2: v2[n+1] = p v2[n] + a2 (u2[n] - y2[n]), with
        // u2 = d (x - y1) + d v1 / a1; C_h adds h v2 as sampled in ph1
        target = pole2 * v2 + gain2 * (h * v2_sampled + b_x2 * (u - y1) + b_v2 * v1
                 - b_dac2a * half_a - b_dac2b * half_b);
        target = target + noise_v2 * gaussian();

        // ph2, stage 1: v1[n+1] = v1[n] + a1 (x - y1) - a1/(d a2) (v2[n] - v2[n-1]);
        // C_fbp gives -v2[n], and C_fbe or C_fbo gives +v2[n-1], in turn
        v1 = v1 + (1.0 - settle1) * (pole1 * v1 + gain1 * (a1 * (u - y1) - c_fbp * v2_sampled
             + (odd ? c_fbo : c_fbe) * v2_held) - v1);
        v2 = v2 + (1.0 - settle2) * (target - v2);
        v2_held = v2_sampled;
        odd = !odd;

        // rst empties both integrators and the held sample
        if (rst) begin
            v1 = 0.0;
            v2 = 0.0;
            v2_held = 0.0;
        end
    end

endmodule
