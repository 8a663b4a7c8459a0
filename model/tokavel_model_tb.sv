// Tokavel model sine bench
`timescale 1ns/1ps

module tokavel_model_tb;

    localparam real PI = 3.14159265358979;

    real    fin = 190.625e6;
    real    amplitude = 0.37762;
    real    vcm_in = 0.21;
    real    period = 2.5;
    int     count = 128;
    string  codes_file = "codes.txt";

    real        vinp, vinn;
    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic [30:0] therm;
    logic [4:0] code;
    int         file;
    real        edge_time;

    tokavel_model dut (
        .vinp  (vinp),
        .vinn  (vinn),
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

    // Read the record's settings
    initial begin
        void'($value$plusargs("fin=%f", fin));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("count=%d", count));
        void'($value$plusargs("codes=%s", codes_file));
    end

    // Drive the differential sine
    always #(0.002) begin
        vinp = vcm_in + 0.5 * amplitude * $sin(2.0 * PI * fin * $realtime * 1.0e-9);
        vinn = vcm_in - 0.5 * amplitude * $sin(2.0 * PI * fin * $realtime * 1.0e-9);
    end

    initial begin
        vinp = vcm_in;
        vinn = vcm_in;
    end

    // Clock from high, as in the transistor benches
    always #(period / 2.0) clk = ~clk;

    // Release reset, then write one code a clock
    initial begin
        file = $fopen(codes_file, "w");
        if (file == 0) begin
            $display("model: cannot open %s", codes_file);
            $fatal(1);
        end
        #(2.0 * period) rst_n = 1'b1;
        repeat (count + 6) begin
            @(posedge clk);
            edge_time = $realtime;
            #(0.1);
            if (^code === 1'bx) begin
                $display("model: unknown code at %t", $realtime);
                $fatal(1);
            end
            $fdisplay(file, "%.4f %0d", edge_time, code);
        end
        $fclose(file);
        $display("model: %0d codes written", count + 6);
        $finish;
    end

endmodule
