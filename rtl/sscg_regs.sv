// APB register block. A write is checked against the legal range of its register
// first: a refused write leaves the register as it was, asserts pslverr and sets
// the sticky error bit. The legal ranges keep the modulator's divide ratio inside
// 19..27 with the spread applied, and the spread peak at most 1 % of N. That spread
// check needs two constant multiplies, so a write to NDIV or DEPTH waits two cycles
// while it runs from registers; every other access completes in one access phase.

`timescale 1ns / 1ps

module sscg_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        enable,
    output logic        spread_enable,
    output logic        drift_enable,
    output logic        manual,
    output logic        irq_enable,
    output logic        monitor_start,
    output logic [4:0]  n_int,
    output logic [23:0] frac,
    output logic [11:0] step,
    output logic [4:0]  band_set,
    output logic [4:0]  fine_set,
    output logic        lost_clear,

    input  logic        locked,
    input  logic        lock_lost,
    input  logic        cal_fail,
    input  logic [3:0]  state_code,
    input  logic [4:0]  band,
    input  logic [4:0]  fine,
    input  logic [9:0]  search_count,
    input  logic [4:0]  search_code,
    input  logic        monitor_busy,
    input  logic        monitor_done,
    input  logic [31:0] monitor_count,
    input  logic [31:0] monitor_corr
);

    localparam logic [7:0] CTRL      = 8'h00;
    localparam logic [7:0] NDIV      = 8'h04;
    localparam logic [7:0] DEPTH     = 8'h08;
    localparam logic [7:0] CODES     = 8'h0C;
    localparam logic [7:0] STATUS    = 8'h10;
    localparam logic [7:0] SEARCH    = 8'h14;
    localparam logic [7:0] MON_COUNT = 8'h18;
    localparam logic [7:0] MON_CORR  = 8'h1C;

    localparam logic [28:0] RATIO_MIN = {5'd19, 24'd0};

    logic        access, checked_write, write, write_ok, read_ok;
    logic        error, done_flag;
    logic [28:0] ratio, check_ratio;
    logic [11:0] check_step;
    logic [29:0] step_top;
    logic [28:0] step_floor;
    logic [1:0]  wait_count;
    logic        spread_fits, ctrl_ok, ndiv_ok, depth_ok, codes_ok, status_ok;

    assign access = psel & penable;
    assign checked_write = pwrite & ((paddr == NDIV) | (paddr == DEPTH));
    assign pready = ~(access & checked_write) | (wait_count == 2'd2);
    assign write = access & pwrite & pready;

    // spread check, two wait states
    // The operands are taken from the bus in the setup phase, the two bounds a
    // cycle later and the comparison a cycle after that. APB holds paddr and
    // pwdata through the transfer, so every stage sees the same write.
    assign ratio = {n_int, frac};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_count  <= '0;
            check_ratio <= '0;
            check_step  <= '0;
            step_top    <= '0;
            step_floor  <= '0;
            spread_fits <= 1'b0;
        end else begin
            wait_count <= (access & checked_write & ~pready) ? wait_count + 1'b1 : 2'd0;
            if (psel) begin
                check_ratio <= (paddr == NDIV) ? pwdata[28:0] : ratio;
                check_step  <= (paddr == DEPTH) ? pwdata[11:0] : step;
            end
            // peak at most 1 % of N, and N less the peak at least 19.0
            step_top    <= 30'(check_step) * 30'd200000;
            step_floor  <= 29'(check_step) * 29'd2000 + RATIO_MIN;
            spread_fits <= (step_top <= 30'(check_ratio)) && (step_floor <= check_ratio);
        end
    end

    // legal values
    assign ctrl_ok = (pwdata & ~32'h0000_011F) == '0;
    assign ndiv_ok = (pwdata[31:29] == '0) && (pwdata[28:24] >= 5'd19)
                     && (pwdata[28:24] <= 5'd27) && spread_fits;
    assign depth_ok = (pwdata[31:12] == '0) && spread_fits;
    assign codes_ok = (pwdata & ~32'h0000_1F1F) == '0;
    assign status_ok = (pwdata & ~32'h0000_001A) == '0;

    always_comb begin
        case (paddr)
            CTRL:    write_ok = ctrl_ok;
            NDIV:    write_ok = ndiv_ok;
            DEPTH:   write_ok = depth_ok;
            CODES:   write_ok = codes_ok;
            STATUS:  write_ok = status_ok;
            default: write_ok = 1'b0;
        endcase
    end

    always_comb begin
        case (paddr)
            CTRL, NDIV, DEPTH, CODES, STATUS, SEARCH, MON_COUNT, MON_CORR: read_ok = 1'b1;
            default: read_ok = 1'b0;
        endcase
    end

    assign pslverr = access & pready & (pwrite ? ~write_ok : ~read_ok);

    // registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            spread_enable <= 1'b1;
            drift_enable  <= 1'b1;
            manual        <= 1'b0;
            irq_enable    <= 1'b1;
            monitor_start <= 1'b0;
            n_int         <= 5'd24;
            frac          <= '0;
            step          <= 12'd1007;
            band_set      <= 5'd16;
            fine_set      <= 5'd16;
            lost_clear    <= 1'b0;
            error         <= 1'b0;
            done_flag     <= 1'b0;
        end else begin
            monitor_start <= 1'b0;
            lost_clear    <= 1'b0;

            if (monitor_done)
                done_flag <= 1'b1;

            if (write && !write_ok) begin
                error <= 1'b1;
            end else if (write) begin
                case (paddr)
                    CTRL: begin
                        enable        <= pwdata[0];
                        spread_enable <= pwdata[1];
                        drift_enable  <= pwdata[2];
                        manual        <= pwdata[3];
                        irq_enable    <= pwdata[4];
                        monitor_start <= pwdata[8];
                    end
                    NDIV: begin
                        n_int <= pwdata[28:24];
                        frac  <= pwdata[23:0];
                    end
                    DEPTH: step <= pwdata[11:0];
                    CODES: begin
                        band_set <= pwdata[4:0];
                        fine_set <= pwdata[12:8];
                    end
                    STATUS: begin
                        lost_clear <= pwdata[1];
                        if (pwdata[3])
                            error <= 1'b0;
                        if (pwdata[4])
                            done_flag <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    // read mux
    always_comb begin
        prdata = '0;
        if (access && !pwrite) begin
            case (paddr)
                CTRL:      prdata = {23'd0, 1'b0, 3'd0, irq_enable, manual, drift_enable,
                                     spread_enable, enable};
                NDIV:      prdata = {3'd0, n_int, frac};
                DEPTH:     prdata = {20'd0, step};
                CODES:     prdata = {19'd0, fine, 3'd0, band};
                STATUS:    prdata = {20'd0, state_code, 2'd0, monitor_busy, done_flag, error,
                                     cal_fail, lock_lost, locked};
                SEARCH:    prdata = {11'd0, search_code, 6'd0, search_count};
                MON_COUNT: prdata = monitor_count;
                MON_CORR:  prdata = monitor_corr;
                default:   prdata = '0;
            endcase
        end
    end

endmodule
