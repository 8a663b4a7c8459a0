// Thermometer-to-binary encoder
`timescale 1ns/1ps

module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [30:0] therm,
    output logic [4:0]  code
);

    logic [30:0] therm_q;
    logic [30:0] hot;
    logic [4:0]  gray;
    logic [4:0]  binary;

    // Capture the comparator outputs
    // A late comparator decision then moves one captured bit only, so the
    // bubble rule below turns it into at most a one-LSB error.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            therm_q <= '0;
        else
            therm_q <= therm;
    end

    // Find the transition with three-input bubble correction
    always_comb begin
        for (int k = 0; k < 31; k++) begin
            hot[k] = ((k == 0) ? 1'b1 : therm_q[k-1]) & therm_q[k]
                   & ((k == 30) ? 1'b1 : ~therm_q[k+1]);
        end
    end

    // Encode the one-hot position as Gray by OR planes
    // Mask with AND rather than an if, so an unknown hot bit reaches code in
    // simulation instead of being read as 0.
    always_comb begin
        gray = '0;
        for (int k = 0; k < 31; k++)
            gray = gray | ({5{hot[k]}} & 5'((k + 1) ^ ((k + 1) >> 1)));
    end

    // Convert Gray to binary
    always_comb begin
        for (int b = 0; b < 5; b++)
            binary[b] = ^(gray >> b);
    end

    // Register the output code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else
            code <= binary;
    end

endmodule
