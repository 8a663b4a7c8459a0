// Encoder testbench
`timescale 1ns/1ps

module encoder_tb;

    localparam real PERIOD = 2.5;
    localparam int  LATENCY = 2;
    localparam int  SEED = 7919;
    localparam int  RANDOM_UNIFORM = 600;
    localparam int  RANDOM_NEAR = 600;
    localparam int  MAX_REPORTS = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [30:0] therm = '0;
    logic [4:0]  code;
    logic [4:0]  gate_code;

    logic [30:0] stimulus [$];
    logic [4:0]  expected [$];
    int          failures = 0;
    int          rtl_failures = 0;
    int          gate_failures = 0;
    int          vectors = 0;
    int          seed = SEED;

    encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    // Run the Yosys gate netlist of the converter benches beside the RTL
    encoder_gates gates (.clk(clk), .rst_n(rst_n), .therm(therm), .code(gate_code));

    always #(PERIOD / 2) clk = ~clk;

    // Read a comparator level, with the ends tied as the rule assumes
    function automatic logic level(input logic [30:0] pattern, input int index);
        if (index < 0)
            return 1'b1;
        if (index > 30)
            return 1'b0;
        return pattern[index];
    endfunction

    function automatic logic [4:0] to_gray(input int count);
        logic [4:0] value = 5'(count);
        return value ^ (value >> 1);
    endfunction

    // Invert the Gray map by search to stay independent of the XOR chain
    function automatic logic [4:0] from_gray(input logic [4:0] gray);
        for (int count = 0; count < 32; count++) begin
            if (to_gray(count) == gray)
                return 5'(count);
        end
        return 5'bx;
    endfunction

    // Reference: every 1-1-0 step at position k votes for count k+1
    function automatic logic [4:0] reference(input logic [30:0] pattern);
        logic [4:0] gray_votes = '0;
        for (int k = 0; k <= 30; k++) begin
            if (level(pattern, k - 1) && level(pattern, k) && !level(pattern, k + 1))
                gray_votes |= to_gray(k + 1);
        end
        return from_gray(gray_votes);
    endfunction

    function automatic logic [30:0] thermometer(input int ones);
        logic [30:0] pattern = '0;
        for (int i = 0; i < ones; i++)
            pattern[i] = 1'b1;
        return pattern;
    endfunction

    // Build the vector list
    initial begin : build
        logic [30:0] pattern;
        int count;
        int bubbles;
        int position;

        for (int ones = 0; ones <= 31; ones++)
            stimulus.push_back(thermometer(ones));

        for (int ones = 0; ones <= 31; ones++) begin
            for (int flip = 0; flip < 31; flip++) begin
                pattern = thermometer(ones);
                pattern[flip] = ~pattern[flip];
                stimulus.push_back(pattern);
            end
        end

        for (int i = 0; i < RANDOM_UNIFORM; i++)
            stimulus.push_back(31'($random(seed)));

        // Add thermometer codes with a few bubbles near the transition
        for (int i = 0; i < RANDOM_NEAR; i++) begin
            count = $unsigned($random(seed)) % 32;
            bubbles = 1 + $unsigned($random(seed)) % 3;
            pattern = thermometer(count);
            for (int b = 0; b < bubbles; b++) begin
                position = count + ($signed($random(seed)) % 4);
                if (position >= 0 && position <= 30)
                    pattern[position] = ~pattern[position];
            end
            stimulus.push_back(pattern);
        end
    end

    // Check the reference on valid codes against a plain count of ones
    initial begin
        for (int ones = 0; ones <= 31; ones++) begin
            if (reference(thermometer(ones)) !== 5'(ones)) begin
                $display("reference error: %0d ones give %0d", ones, reference(thermometer(ones)));
                failures++;
            end
        end
    end

    // Apply one vector per cycle and compare LATENCY cycles later
    initial begin : drive
        logic [30:0] applied;
        logic [4:0]  wanted;

        #(PERIOD * 1.75);
        rst_n = 1'b1;
        @(negedge clk);

        for (int i = 0; i < stimulus.size() + LATENCY; i++) begin
            if (i >= LATENCY) begin
                applied = stimulus[i - LATENCY];
                wanted = expected[i - LATENCY];
                vectors++;
                if (code !== wanted) begin
                    rtl_failures++;
                    failures++;
                    if (failures <= MAX_REPORTS)
                        $display("mismatch: rtl vector %0d therm %b gave %b, expected %b",
                                 i - LATENCY, applied, code, wanted);
                end
                if (gate_code !== wanted) begin
                    gate_failures++;
                    failures++;
                    if (failures <= MAX_REPORTS)
                        $display("mismatch: gates vector %0d therm %b gave %b, expected %b",
                                 i - LATENCY, applied, gate_code, wanted);
                end
            end
            if (i < stimulus.size()) begin
                therm = stimulus[i];
                expected.push_back(reference(stimulus[i]));
            end else begin
                therm = '0;
            end
            @(negedge clk);
        end

        $display("mismatches: rtl %0d, gates %0d", rtl_failures, gate_failures);
        $display("failures = %0d", failures);
        $display("vectors = %0d", vectors);
        $finish;
    end

endmodule
