`timescale 1ps / 1fs

module tb_ilpll_ctrl;

    logic        clk_logic = 1'b0;
    logic        div8 = 1'b0;
    logic        early_rise = 1'b0;
    logic        early_fall = 1'b0;
    logic        early_cross = 1'b1;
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

    localparam logic [7:0] CONTROL   = 8'h00;
    localparam logic [7:0] DCC       = 8'h04;
    localparam logic [7:0] BAND      = 8'h08;
    localparam logic [7:0] FINE      = 8'h0c;
    localparam logic [7:0] TRIM_A    = 8'h10;
    localparam logic [7:0] TRIM_B    = 8'h14;
    localparam logic [7:0] STATUS    = 8'h18;
    localparam logic [7:0] COUNT     = 8'h1c;
    localparam logic [7:0] TRIM_C    = 8'h20;
    localparam logic [7:0] BAND_STEP = 8'h24;

    localparam logic [3:0] RESET       = 4'd0;
    localparam logic [3:0] BIAS_WAIT   = 4'd1;
    localparam logic [3:0] OFFSET_CAL  = 4'd2;
    localparam logic [3:0] BAND_SEARCH = 4'd3;
    localparam logic [3:0] INJECT      = 4'd5;
    localparam logic [3:0] LOCKED      = 4'd7;
    localparam logic [3:0] REF_HOLD    = 4'd10;

    real div8_half_period = 10000.0;
    bit  toggle_early = 1'b1;
    bit  clock_on = 1'b1;
    int  checks = 0;
    int  failures = 0;
    int  dcc_code [5] = '{64, 65, 127, 63, 0};
    int  dcc_lengthen [5] = '{0, 1, 63, 0, 0};
    int  dcc_shorten [5] = '{0, 0, 0, 1, 63};

    ilpll_ctrl dut (.*);

    // 50 MHz reference that can stop, pclk at an unrelated 103 MHz
    always #10000 if (clock_on) clk_logic = ~clk_logic;
    always #4850 pclk = ~pclk;

    initial begin
        #7100;
        forever #(div8_half_period) div8 = ~div8;
    end

    // samplers A and C decide on the falling edge of clk_logic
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

    function automatic logic [31:0] control(input bit enable, input bit preset_en, input int n,
                                            input bit falling = 0, input logic [3:0] overrides = 4'b0000);
        return {11'd0, falling, overrides, 4'd15, 4'd3, 4'(n), 2'b00, preset_en, enable};
    endfunction

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk_logic);
        #1000;
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int limit, output int cycles);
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
        int          short_cycles;
        int          fine_before;

        // Icarus is four-state, so this catches outputs left unknown by reset
        #25000;
        check("no unknown output in reset", !$isunknown({prdata, pready, pslverr, band, fine, trim_a,
              trim_b, trim_c, short, inj_en, lengthen, shorten, dac_startup, pd, locked, lost_lock,
              ref_lost, cal_fail, band_fail, state}));
        #5000;
        rst_n = 1'b1;
        presetn = 1'b1;
        wait_cycles(8);

        // reset values
        check("RESET after reset", state == RESET);
        check("powered down while disabled", pd && !inj_en && !short && !dac_startup);
        check("reset codes", band == 16 && fine == 512 && trim_a == 32 && trim_b == 32 && trim_c == 32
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
        write(TRIM_C, 32'd21);
        write(BAND_STEP, 32'd333);
        write(CONTROL, control(1, 1, 8));
        wait_state(INJECT, 50, cycles);
        $display("INJECT %0d cycles after the enable write", cycles);
        check("INJECT on presets", state == INJECT && cycles < 20);
        check("injection on, powered up", inj_en && !pd && !short && !dac_startup);
        check("preset codes at the outputs", band == 7 && trim_a == 10 && trim_b == 50 && trim_c == 21
                                           && lengthen == 0 && shorten == 34);
        check("fine starts at its preset", fine >= 299 && fine <= 301);

        // lock after two windows with early toggling
        wait_state(LOCKED, 400, cycles);
        $display("LOCKED %0d cycles after INJECT", cycles);
        check("LOCKED after two windows", state == LOCKED && locked && cycles >= 128 && cycles < 140);
        check("fine held near its preset by alternating decisions", fine >= 298 && fine <= 302);
        wait_cycles(6);
        apb_read(STATUS, data, error);
        check("status reads LOCKED with the rising crossing", data[0] && data[8:5] == LOCKED && !data[1]
                                                            && !data[10] && data[11]);
        apb_read(FINE, data, error);
        check("fine readback is live", data[9:0] >= 298 && data[9:0] <= 302);
        apb_read(BAND, data, error);
        check("band readback", data == 32'd7);
        apb_read(COUNT, data, error);
        check("count readback reads 8N", data == 32'd64);
        apb_read(BAND_STEP, data, error);
        check("band step preset in both directions", data[9:0] == 10'd333 && data[25:16] == 10'd333);

        // bus errors
        apb_read(8'h40, data, error);
        check("unmapped read errors", error);
        apb_write(STATUS, 32'hffff_ffff, error);
        check("status write errors", error);
        apb_write(TRIM_A, 32'd11, error);
        check("mapped write does not error", !error);
        wait_cycles(8);
        check("trim written in preset mode reaches the output", trim_a == 11);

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

        // sampler C signs the decisions: with early stuck, the rising crossing
        // walks fine down and the falling one walks it up
        toggle_early = 1'b0;
        early_rise = 1'b1;
        fine_before = fine;
        wait_cycles(40);
        check("early at the rising crossing lowers fine", fine < fine_before - 3);
        early_cross = 1'b0;
        wait_cycles(2);
        fine_before = fine;
        wait_cycles(40);
        check("early at the falling crossing raises fine", fine > fine_before + 3);
        apb_read(STATUS, data, error);
        check("status shows the falling crossing", data[10]);
        early_cross = 1'b1;
        toggle_early = 1'b1;
        wait_cycles(40);

        // the reference stops: ref_lost from div8 drops injection and locked
        clock_on = 1'b0;
        #1_000_000;
        check("ref_lost with the reference stopped", ref_lost);
        check("injection and locked dropped without clk_logic", !inj_en && !locked);
        apb_read(STATUS, data, error);
        check("status read with the reference stopped", data[2] && !data[0]);
        fine_before = fine;
        #1_000_000;
        check("codes held while stopped", fine == fine_before && band == 7);
        clock_on = 1'b1;
        wait_state(REF_HOLD, 20, cycles);
        check("REF_HOLD when the reference returns", state == REF_HOLD);
        wait_state(BAND_SEARCH, 40, cycles);
        check("search restarts once ref_lost clears", state == BAND_SEARCH && !ref_lost && lost_lock);

        // a change of N in preset mode reloads the presets
        write(CONTROL, control(0, 1, 8));
        wait_cycles(8);
        check("disable goes to RESET", state == RESET && pd && !inj_en && !lost_lock);
        write(CONTROL, control(1, 1, 8));
        wait_state(LOCKED, 400, cycles);
        check("lock again in preset mode", state == LOCKED);
        write(CONTROL, control(1, 1, 12));
        wait_state(INJECT, 20, cycles);
        check("N change restarts in INJECT", state == INJECT);
        div8_half_period = 10000.0 * 8.0 / 12.0;
        wait_state(LOCKED, 600, cycles);
        check("lock at N = 12", state == LOCKED);

        // a 2% fast ring loses lock and restarts the search
        div8_half_period = 10000.0 * 8.0 / 12.0 / 1.02;
        wait_state(BAND_SEARCH, 800, cycles);
        $display("BAND_SEARCH %0d cycles after the slip", cycles);
        check("loss of lock restarts the search", state == BAND_SEARCH && !locked && lost_lock);

        // normal start: the ring's count never moves, so the band search fails,
        // and early stuck at 1 leaves every trim at 0
        write(CONTROL, control(0, 0, 12));
        wait_cycles(8);
        toggle_early = 1'b0;
        early_rise = 1'b1;
        early_fall = 1'b1;
        write(CONTROL, control(1, 0, 12));
        wait_state(BIAS_WAIT, 20, cycles);
        check("BIAS_WAIT with the DAC start-up", state == BIAS_WAIT && dac_startup && !short && !inj_en);
        wait_state(OFFSET_CAL, 100, cycles);
        check("64 cycles of bias wait", cycles >= 63 && cycles <= 65);
        short_cycles = 0;
        while (state == OFFSET_CAL) begin
            @(posedge clk_logic);
            #1000;
            if (short) short_cycles++;
        end
        $display("inputs shorted for %0d cycles", short_cycles);
        wait_cycles(1);
        check("inputs shorted through the offset calibration", short_cycles > 100 && !short);
        check("stuck samplers leave the trims at 0 and raise cal_fail",
              trim_a == 0 && trim_b == 0 && trim_c == 0 && cal_fail);
        wait_cycles(300);
        check("equal end-band counts raise band_fail", band_fail && state == BAND_SEARCH && !inj_en);
        apb_read(STATUS, data, error);
        check("status shows cal_fail and band_fail", data[3] && data[4]);
        early_fall = 1'b0;
        toggle_early = 1'b1;

        // dcc override and its code mapping
        write(CONTROL, control(0, 0, 12, 0, 4'b0010));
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
