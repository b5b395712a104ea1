// Reset test for sscg_ctrl: random stimulus after reset, counting unknown outputs

`timescale 1ns / 1ps

module tb_sscg_reset;

    localparam int CYCLES = 40000;
    localparam int SEED = 20261;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        div_clk = 1'b0, mon_clk = 1'b0;
    logic        vtune_hi = 1'b0, vtune_lo = 1'b0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        bias_en, ring_en, cp_en, preset;
    logic [4:0]  band, fine;
    logic [3:0]  p;
    logic        locked, lock_lost, irq, cal_fail;
    logic [63:0] outputs;
    logic [63:0] ever_unknown = '0;
    int          unknown_outputs = 0;
    int          seed = SEED;

    sscg_ctrl dut (.*);

    assign outputs = {prdata, pready, pslverr, bias_en, ring_en, cp_en, preset,
                      band, fine, p, locked, lock_lost, irq, cal_fail, 9'd0};

    // ref_clk 125 MHz
    always #4 clk = ~clk;

    // div_clk near 125 MHz and mon_clk near 93.75 MHz, each with random jitter
    initial begin
        #1.3;
        forever begin
            #(3.5 + ($urandom(seed) % 1000) / 1000.0) div_clk = ~div_clk;
        end
    end

    initial begin
        #2.1;
        forever begin
            #(4.8 + ($urandom(seed) % 1000) / 1000.0) mon_clk = ~mon_clk;
        end
    end

    // vwin flags, held for random stretches
    initial begin
        forever begin
            #(8 * (1 + $urandom(seed) % 200));
            vtune_hi = ($urandom(seed) % 4) == 0;
            vtune_lo = !vtune_hi && ($urandom(seed) % 3) == 0;
        end
    end

    // APB: random writes and reads, mostly to mapped registers
    task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data);
        @(negedge clk);
        psel = 1'b1;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(negedge clk);
        penable = 1'b1;
        #1;
        while (pready !== 1'b1) begin
            @(negedge clk);
            #1;
        end
        @(negedge clk);
        psel = 1'b0;
        penable = 1'b0;
    endtask

    initial begin
        repeat (5) @(posedge clk);
        #1 rst_n = 1'b1;

        // start the sequence, then random traffic
        apb(1'b1, 8'h00, 32'h0000_0017);
        repeat (400) begin
            logic [7:0]  address;
            logic [31:0] data;
            repeat ($urandom(seed) % 80) @(posedge clk);
            address = 8'(($urandom(seed) % 10) * 4);
            case ($urandom(seed) % 4)
                0: data = $urandom(seed);
                1: data = $urandom(seed) & 32'h1F1F;
                2: data = {3'd0, 5'(19 + $urandom(seed) % 9), 24'($urandom(seed))};
                default: data = 32'(1 + $urandom(seed) % 2100);
            endcase
            // keep the sequence enabled most of the time
            if (address == 8'h00)
                data = (data & 32'h11E) | ((($urandom(seed) % 8) != 0) ? 32'h1 : 32'h0);
            apb($urandom(seed) % 2, address, data);
        end
    end

    // output bits ever unknown, sampled at each falling edge after reset
    initial begin
        @(posedge rst_n);
        repeat (CYCLES) begin
            @(negedge clk);
            for (int i = 0; i < 64; i++)
                if ($isunknown(outputs[i]))
                    ever_unknown[i] = 1'b1;
        end
        for (int i = 0; i < 64; i++)
            unknown_outputs += ever_unknown[i];
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
