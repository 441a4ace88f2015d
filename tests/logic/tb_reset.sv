`timescale 1ps / 1fs

// Icarus starts every flop at x, so a flop that reset misses shows up here
module tb_reset;

    logic        clk_logic = 1'b0;
    logic        div8 = 1'b0;
    logic        early_rise = 1'b0;
    logic        early_fall = 1'b0;
    logic        early_cross = 1'b1;
    logic        rst_n;
    logic        pclk = 1'b0;
    logic        presetn;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [4:0]  band;
    logic [9:0]  fine;
    logic [5:0]  trim_a;
    logic [5:0]  trim_b;
    logic [5:0]  trim_c;
    logic        short;
    logic        inj_en;
    logic [5:0]  lengthen;
    logic [5:0]  shorten;
    logic        dac_startup;
    logic        pd;
    logic        locked;
    logic        lost_lock;
    logic        ref_lost;
    logic        cal_fail;
    logic        band_fail;
    logic [3:0]  state;

    bit clocks_on = 1'b0;
    int unknowns = 0;
    int probes = 0;

    logic [7:0] addresses [10] = '{8'h00, 8'h04, 8'h08, 8'h0c, 8'h10, 8'h14, 8'h18, 8'h1c, 8'h20, 8'h24};

    ilpll_ctrl dut (.*);

    always #10000 if (clocks_on) clk_logic = ~clk_logic;
    always #6667 if (clocks_on) div8 = ~div8;
    always #4850 if (clocks_on) pclk = ~pclk;

    function automatic int count_unknown(input logic [127:0] bits);
        int total = 0;
        foreach (bits[i]) if ($isunknown(bits[i])) total++;
        return total;
    endfunction

    task automatic probe(input string where);
        logic [127:0] outputs;
        int found;
        outputs = {prdata, pready, pslverr, band, fine, trim_a, trim_b, trim_c, short, inj_en, lengthen,
                   shorten, dac_startup, pd, locked, lost_lock, ref_lost, cal_fail, band_fail, state};
        found = count_unknown(outputs);
        probes++;
        unknowns += found;
        if (found != 0) $display("FAIL %0d unknown output bits %s", found, where);
        else $display("ok   outputs known %s", where);
    endtask

    // prdata depends on paddr, so every register is read out through the mux
    task automatic probe_registers(input string where);
        foreach (addresses[i]) begin
            paddr = addresses[i];
            #1000;
            probe($sformatf("%s, paddr %02h", where, addresses[i]));
        end
        paddr = '0;
    endtask

    // the reset pins come out of power-up unknown and are then asserted
    initial begin
        #500;
        rst_n = 1'b0;
        presetn = 1'b0;
        #500;
        probe_registers("with reset asserted and no clock");

        clocks_on = 1'b1;
        #200_000;
        probe_registers("with reset asserted and clocks running");

        rst_n = 1'b1;
        presetn = 1'b1;
        #200_000;
        probe_registers("after the release");

        // enable, then reset in mid-run without waiting for a clock edge
        @(posedge pclk);
        psel = 1'b1;
        pwrite = 1'b1;
        pwdata = {16'h0000, 4'd15, 4'd3, 4'd12, 4'b0001};
        @(posedge pclk);
        penable = 1'b1;
        @(posedge pclk);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        #3_000_000;
        probe("running");
        #3333;
        rst_n = 1'b0;
        presetn = 1'b0;
        #1;
        probe("one picosecond after reset is asserted in mid-run");
        if (!pd || inj_en || locked || state != 4'd0)
            $display("FAIL reset in mid-run did not return the outputs to their reset values");
        #100_000;
        probe_registers("with reset held after the run");

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_probes = %0d", probes);
        $finish;
    end

endmodule
