`timescale 1ps / 1fs

module tb_ref_watch;

    logic       clk_logic = 1'b0;
    logic       div8 = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] divided = '0;
    logic [3:0] n_div;
    logic       searching = 1'b0;
    logic       ref_lost;

    real div8_half_period;
    bit  clock_on = 1'b1;
    int  checks = 0;
    int  failures = 0;
    int  false_losses = 0;

    ref_watch dut (
        .div8             (div8),
        .div8_rst_n       (rst_n),
        .reference_quarter(divided[1]),
        .n_div            (n_div),
        .searching        (searching),
        .ref_lost         (ref_lost)
    );

    always #10000 if (clock_on) clk_logic = ~clk_logic;
    always @(posedge clk_logic) divided <= divided + 1'b1;

    initial begin
        #3700;
        forever #(div8_half_period) div8 = ~div8;
    end

    task automatic check(input string name, input bit pass);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s", name);
        end else begin
            $display("ok   %s", name);
        end
    endtask

    initial begin
        real div8_mhz;
        int  n;
        int  limit;
        realtime stopped;

        if (!$value$plusargs("div8_mhz=%f", div8_mhz)) div8_mhz = 75.0;
        if (!$value$plusargs("n=%d", n)) n = 12;
        if ($test$plusargs("searching")) searching = 1'b1;
        n_div = 4'(n);
        limit = searching ? 20 : n / 2 + 6;
        div8_half_period = 1e6 / div8_mhz / 2.0;
        #30000 rst_n = 1'b1;

        // a running reference never trips the watch
        fork
            begin
                #10_000_000;
            end
            forever begin
                @(posedge ref_lost);
                false_losses++;
            end
        join_any
        disable fork;
        check($sformatf("no loss with the reference running, div8 at %0.1f MHz, N = %0d", div8_mhz, n),
              false_losses == 0 && !ref_lost);

        // a stopped reference trips it within the limit, N/2 + 6 div8 cycles or 20 while searching
        @(negedge clk_logic);
        clock_on = 1'b0;
        stopped = $realtime;
        wait (ref_lost);
        $display("ref_lost after %0.1f ns", ($realtime - stopped) / 1000.0);
        check("loss flagged within two limits of div8 cycles",
              $realtime - stopped < 2.0 * real'(limit + 4) * 2.0 * div8_half_period + 80000.0);

        // it clears four divided edges after the reference returns
        #500_000;
        check("flag held while stopped", ref_lost);
        clock_on = 1'b1;
        stopped = $realtime;
        wait (!ref_lost);
        $display("ref_lost cleared after %0.1f ns", ($realtime - stopped) / 1000.0);
        check("cleared after about four divided periods",
              $realtime - stopped > 3.0 * 80000.0 && $realtime - stopped < 5.0 * 80000.0 + 100000.0);

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
