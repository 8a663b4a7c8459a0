// Encoder reset testbench
`timescale 1ns/1ps

module encoder_reset;

    localparam real PERIOD = 2.5;
    localparam int  RESET_EDGES = 4;
    localparam int  RUN_EDGES = 6;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [30:0] therm = 'x;
    logic [4:0]  code;
    logic [4:0]  gate_code;

    int unknown_outputs = 0;
    bit sampling = 1'b0;

    encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));
    encoder_gates gates (.clk(clk), .rst_n(rst_n), .therm(therm), .code(gate_code));

    always #(PERIOD / 2) clk = ~clk;

    // Count unknown code bits of the RTL and of the gate netlist
    function automatic void count_unknown();
        for (int b = 0; b < 5; b++) begin
            if ($isunknown(code[b]))
                unknown_outputs++;
            if ($isunknown(gate_code[b]))
                unknown_outputs++;
        end
    endfunction

    // Sample code at each rising edge, before that edge updates it
    // Reading before the update is what exposes a missing output-register
    // reset. The input register is cleared by then, so the first edge would
    // load a known 0 and hide it.
    always @(posedge clk) begin
        if (sampling) begin
            count_unknown();
        end
    end

    // Assert reset with unknown inputs, then release it with known codes
    initial begin
        #(PERIOD * 0.2);
        rst_n = 1'b0;
        sampling = 1'b1;
        repeat (RESET_EDGES) @(posedge clk);

        @(negedge clk);
        rst_n = 1'b1;
        therm = 31'h0000_00ff;
        @(negedge clk);
        therm = 31'h7fff_ffff;
        @(negedge clk);
        therm = 31'h0000_0000;
        repeat (RUN_EDGES) @(posedge clk);

        // Take the last sample after the final edge has settled
        #(PERIOD / 4);
        count_unknown();

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
