`timescale 1ps / 1fs

module tb_ilpll_ctrl;

    logic        clk_logic = 1'b0;
    logic        div8 = 1'b0;
    logic        early_rise = 1'b0;
    logic        early_fall = 1'b0;
    logic        rst_n = 1'b0;
    logic        pclk = 1'b0;
    logic        presetn = 1'b0;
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
    logic [2:0]  state;

    localparam logic [7:0] CONTROL = 8'h00;
    localparam logic [7:0] DCC     = 8'h04;
    localparam logic [7:0] BAND    = 8'h08;
    localparam logic [7:0] FINE    = 8'h0c;
    localparam logic [7:0] TRIM_A  = 8'h10;
    localparam logic [7:0] TRIM_B  = 8'h14;
    localparam logic [7:0] STATUS  = 8'h18;

    real div8_half_period = 10000.0;
    bit  toggle_early = 1'b1;
    int  checks = 0;
    int  failures = 0;
    int  dcc_code [5] = '{64, 65, 127, 63, 0};
    int  dcc_lengthen [5] = '{0, 1, 63, 0, 0};
    int  dcc_shorten [5] = '{0, 0, 0, 1, 63};

    ilpll_ctrl dut (.*);

    // 50 MHz reference, pclk at an unrelated 103 MHz
    always #10000 clk_logic = ~clk_logic;
    always #4850 pclk = ~pclk;

    initial begin
        #7100;
        forever #(div8_half_period) div8 = ~div8;
    end

    // sampler A decides on the falling edge of clk_logic
    always @(negedge clk_logic)
        if (toggle_early) early_rise <= #100 ~early_rise;

    task automatic check(input string name, input bit pass);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s", name);
        end else begin
            $display("ok   %s", name);
        end
    endtask

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output logic error);
        @(posedge pclk);
        psel <= 1'b1;
        pwrite <= 1'b1;
        paddr <= address;
        pwdata <= data;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        while (!pready) @(posedge pclk);
        error = pslverr;
        psel <= 1'b0;
        penable <= 1'b0;
        pwrite <= 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output logic error);
        @(posedge pclk);
        psel <= 1'b1;
        pwrite <= 1'b0;
        paddr <= address;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        while (!pready) @(posedge pclk);
        data = prdata;
        error = pslverr;
        psel <= 1'b0;
        penable <= 1'b0;
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        logic error;
        apb_write(address, data, error);
    endtask

    function automatic logic [31:0] control(input bit enable, input bit preset_en, input int n);
        return {16'd0, 4'd15, 4'd3, 4'(n), 2'b00, preset_en, enable};
    endfunction

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk_logic);
        #1000;
    endtask

    task automatic wait_state(input logic [2:0] wanted, input int limit, output int cycles);
        cycles = 0;
        while (state != wanted && cycles < limit) begin
            @(posedge clk_logic);
            cycles++;
        end
        #1000;
    endtask

    initial begin
        logic [31:0] data;
        logic        error;
        int          cycles;

        // Icarus is four-state, so this catches outputs left unknown by reset
        #25000;
        check("no unknown output in reset", !$isunknown({prdata, pready, pslverr, band, fine, trim_a,
              trim_b, short, inj_en, lengthen, shorten, dac_startup, pd, locked, lost_lock,
              ref_lost, cal_fail, band_fail, state}));
        #5000;
        rst_n = 1'b1;
        presetn = 1'b1;
        wait_cycles(8);

        // reset values
        check("RESET after reset", state == 3'd0);
        check("powered down while disabled", pd && !inj_en && !short && !dac_startup);
        check("reset codes", band == 16 && fine == 512 && trim_a == 32 && trim_b == 32
                             && lengthen == 0 && shorten == 0);
        check("flags clear", !locked && !lost_lock && !ref_lost && !cal_fail && !band_fail);
        apb_read(CONTROL, data, error);
        check("control reset value", data == control(0, 0, 12) && !error);

        // presets at N = 8, div8 at 50 MHz
        write(DCC, 32'd30);
        write(BAND, 32'd7);
        write(FINE, 32'd300);
        write(TRIM_A, 32'd10);
        write(TRIM_B, 32'd50);
        write(CONTROL, control(1, 1, 8));
        wait_state(3'd5, 50, cycles);
        $display("INJECT %0d cycles after the enable write", cycles);
        check("INJECT on presets", state == 3'd5 && cycles < 20);
        check("injection on, powered up", inj_en && !pd && !short && !dac_startup);
        check("preset codes at the outputs", band == 7 && trim_a == 10 && trim_b == 50
                                           && lengthen == 0 && shorten == 34);
        check("fine starts at its preset", fine >= 299 && fine <= 301);

        // lock after two windows with early toggling
        wait_state(3'd7, 400, cycles);
        $display("LOCKED %0d cycles after INJECT", cycles);
        check("LOCKED after two windows", state == 3'd7 && locked && cycles >= 128 && cycles < 140);
        check("fine held near its preset by alternating decisions", fine >= 298 && fine <= 302);
        wait_cycles(4);
        apb_read(STATUS, data, error);
        check("status reads LOCKED", data[0] == 1'b1 && data[7:5] == 3'd7 && data[1] == 1'b0);
        apb_read(FINE, data, error);
        check("fine readback is live", data[9:0] >= 298 && data[9:0] <= 302);
        apb_read(BAND, data, error);
        check("band readback", data == 32'd7);
        apb_read(8'h1c, data, error);
        check("count readback reads 8N", data == 32'd64);

        // bus errors
        apb_read(8'h40, data, error);
        check("unmapped read errors", error);
        apb_write(STATUS, 32'hffff_ffff, error);
        check("status write errors", error);
        apb_write(TRIM_A, 32'd11, error);
        check("mapped write does not error", !error);
        wait_cycles(8);
        check("trim written while locked reaches the output", trim_a == 11);

        // early_fall is high only around one falling edge of clk_logic
        @(posedge clk_logic);
        #2000 early_fall = 1'b1;
        #16000 early_fall = 1'b0;
        @(posedge clk_logic);
        #100;
        check("early_fall taken on the falling edge", dut.early_fall_q == 1'b1);
        @(posedge clk_logic);
        #100;
        check("early_fall held for one cycle", dut.early_fall_q == 1'b0);
        early_fall = 1'b1;
        wait_cycles(6);
        apb_read(STATUS, data, error);
        check("early_fall in status", data[8] == 1'b1);
        early_fall = 1'b0;

        // a 2% fast ring loses lock and returns to INJECT
        div8_half_period = 10000.0 / 1.02;
        wait_state(3'd5, 800, cycles);
        $display("INJECT %0d cycles after the slip", cycles);
        check("loss of lock returns to INJECT", state == 3'd5 && !locked && lost_lock);
        wait_cycles(300);
        check("no relock while the count is off", state == 3'd5 && lost_lock);

        // relock and the sticky flag
        div8_half_period = 10000.0;
        wait_state(3'd7, 600, cycles);
        check("relock at the exact ratio", state == 3'd7 && lost_lock);

        // no lock while early is stuck
        write(CONTROL, control(0, 1, 8));
        wait_cycles(8);
        check("disable goes to RESET", state == 3'd0 && pd && !inj_en && !lost_lock);
        toggle_early = 1'b0;
        write(CONTROL, control(1, 1, 8));
        wait_cycles(600);
        check("no lock with early stuck", state == 3'd5);
        toggle_early = 1'b1;

        // a change of N restarts from the presets
        write(CONTROL, control(1, 1, 12));
        wait_cycles(10);
        check("N change restarts in INJECT", state == 3'd5);
        div8_half_period = 10000.0 * 8.0 / 12.0;
        wait_state(3'd7, 600, cycles);
        check("lock at N = 12", state == 3'd7);

        // dcc code mapping
        foreach (dcc_code[i]) begin
            write(DCC, 32'(dcc_code[i]));
            wait_cycles(8);
            check($sformatf("dcc code %0d", dcc_code[i]),
                  lengthen == dcc_lengthen[i] && shorten == dcc_shorten[i]);
        end

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    initial begin
        #200_000_000;
        $display("FAIL timeout");
        $display("RESULT checks=%0d failures=%0d", checks, failures + 1);
        $finish;
    end

endmodule
