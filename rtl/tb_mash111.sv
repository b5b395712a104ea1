// Self-checking testbench for mash111: mean and range of the modulus

`timescale 1ns / 1ps

module tb_mash111;

    localparam int CYCLES = 1 << 16;
    localparam real TOLERANCE = 1.0e-4;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:0]  n_int;
    logic [23:0] frac;
    logic [3:0]  p;
    int          failures = 0;

    mash111 dut (.clk(clk), .rst_n(rst_n), .n_int(n_int), .frac(frac), .p(p));

    always #4 clk = ~clk;

    task automatic check(input int integer_part, input int fraction);
        real    target, mean;
        longint total;
        int     modulus, lowest, highest;

        n_int = 5'(integer_part);
        frac = 24'(fraction);
        target = integer_part + fraction / 16777216.0;

        // reset for two cycles, word must equal the integer part
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        if ($isunknown(p) || p + 16 != integer_part) begin
            $display("FAIL N=%.6f: reset word %b", target, p);
            failures++;
        end
        rst_n = 1'b1;
        @(posedge clk);

        total = 0;
        lowest = 99;
        highest = 0;
        repeat (CYCLES) begin
            @(posedge clk);
            if ($isunknown(p)) begin
                $display("FAIL N=%.6f: unknown word at %t", target, $time);
                failures++;
            end
            modulus = int'(p) + 16;
            total += modulus;
            if (modulus < lowest) lowest = modulus;
            if (modulus > highest) highest = modulus;
        end
        mean = real'(total) / CYCLES;

        if (lowest < 20 || highest > 28) begin
            $display("FAIL N=%.6f: modulus range %0d..%0d outside 20..28", target, lowest, highest);
            failures++;
        end
        if (mean - target > TOLERANCE || target - mean > TOLERANCE) begin
            $display("FAIL N=%.6f: mean modulus %.7f", target, mean);
            failures++;
        end
        $display("N = %.6f  mean = %.7f  error = %.2e  range = %0d..%0d",
                 target, mean, mean - target, lowest, highest);
    endtask

    initial begin
        // fractions are round(f * 2^24)
        check(23, 15770583);  // 23.94
        check(24, 0);         // 24.00
        check(23, 14763950);  // 23.88
        if (failures != 0)
            $fatal(1, "%0d check(s) failed", failures);
        $display("PASS");
        $finish;
    end

endmodule
