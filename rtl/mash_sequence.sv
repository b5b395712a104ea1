// Modulus words of the co-simulated modulator after reset, one line a reference cycle

`timescale 1ns / 1ps

module mash_sequence;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] p;
    int         cycles;

    mash_cosim modulator (.ref_clk(ref_clk), .rst_n(rst_n), .p(p));

    always #4 ref_clk = ~ref_clk;

    // Reset is released 1 ns after a rising edge, as in the loop bench. Each line is
    // the word just after a rising edge, the one that div_clk's edge near it captures.
    initial begin
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 100;
        repeat (2) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (cycles) begin
            $display("%0d", int'(p) + 16);
            @(posedge ref_clk);
            #1;
        end
        $finish;
    end

endmodule
