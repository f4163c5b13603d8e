// Sequencer reset test

`timescale 1ns / 1ps

module reset_tb;

    logic       clk_reg;
    logic       cnt_clk;
    logic       rst_n;
    logic [1:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic       rf_good;
    logic       fll_busy;
    logic       drift_lo;
    logic       drift_hi;

    wire  [7:0] reg_rdata;
    wire        bias_en;
    wire        filt_short;
    wire  [3:0] band;
    wire        fll_en;
    wire        fll_clr;
    wire        sspd_en;
    wire        preset;
    wire  [2:0] trim;
    wire        out_div2;
    wire        lock;
    wire        cal_fail;

    sequencer dut (.*);

    wire [23:0] outputs = {reg_rdata, bias_en, filt_short, band, fll_en, fll_clr,
                           sspd_en, preset, trim, out_div2, lock, cal_fail};

    string names [24] = '{
        "reg_rdata[7]", "reg_rdata[6]", "reg_rdata[5]", "reg_rdata[4]",
        "reg_rdata[3]", "reg_rdata[2]", "reg_rdata[1]", "reg_rdata[0]",
        "bias_en", "filt_short", "band[3]", "band[2]", "band[1]", "band[0]",
        "fll_en", "fll_clr", "sspd_en", "preset", "trim[2]", "trim[1]", "trim[0]",
        "out_div2", "lock", "cal_fail"
    };

    logic [23:0] unknown;
    int          count;
    int          wrong;

    // Flag every output bit that is X or Z at a sample
    task automatic check_outputs();
        for (int i = 0; i < 24; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    // Check the register outputs, which no write moves here, against their reset values
    task automatic check_registers();
        if (out_div2 !== 1'b0) begin
            $display("wrong reset value out_div2 (%b) at %0t ps", out_div2, $time);
            wrong++;
        end
        if (trim !== 3'd4) begin
            $display("wrong reset value trim (%b) at %0t ps", trim, $time);
            wrong++;
        end
    endtask

    initial begin
        unknown = '0;
        wrong   = 0;

        // Hold every input unknown while reset is asserted
        rst_n     = 1'b0;
        clk_reg   = 1'bx;
        cnt_clk   = 1'bx;
        reg_addr  = 2'bxx;
        reg_wdata = 8'hxx;
        reg_we    = 1'bx;
        rf_good   = 1'bx;
        fll_busy  = 1'bx;
        drift_lo  = 1'bx;
        drift_hi  = 1'bx;
        #50;
        $display("reset asserted with unknown inputs");

        // Drive known levels and start both clocks
        clk_reg   = 1'b0;
        cnt_clk   = 1'b0;
        reg_addr  = 2'd3;
        reg_wdata = 8'h00;
        reg_we    = 1'b0;
        rf_good   = 1'b0;
        fll_busy  = 1'b0;
        drift_lo  = 1'b0;
        drift_hi  = 1'b0;
        #20;
        rst_n = 1'b1;
        $display("reset released");

        // Sample the outputs for a few clocks, over every register address
        for (int cycle = 0; cycle < 64; cycle++) begin
            reg_addr = cycle[1:0];
            #8 clk_reg = 1'b1;
            #1 check_outputs();
            check_registers();
            #7 clk_reg = 1'b0;
            #1 check_outputs();
            check_registers();
        end

        count = 0;
        for (int i = 0; i < 24; i++)
            if (unknown[23 - i]) begin
                $display("unknown output %s", names[i]);
                count++;
            end
        $display("unknown_outputs = %0d", count);
        $display("reset_value_misses = %0d", wrong);
        $finish;
    end

    // Run the count clock near its nominal rate
    initial begin
        #50;
        forever #7.9 cnt_clk = !cnt_clk;
    end

endmodule
