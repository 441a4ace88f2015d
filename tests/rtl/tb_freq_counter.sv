`timescale 1ps / 1fs

module tb_freq_counter;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              div8 = 1'b0;
    logic              run = 1'b0;
    logic              short_window = 1'b0;
    logic [3:0]        n_div;
    logic [9:0]        count;
    logic signed [10:0] count_error;
    logic              window_done;

    int  n;
    int  nominal;
    real offset_pct;
    real half_period;
    int  checks = 0;
    int  failures = 0;
    int  windows = 0;
    int  total = 0;
    int  above = 0;
    int  below = 0;
    int  out_of_range = 0;
    int  error_mismatch = 0;

    freq_counter dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .div8       (div8),
        .div8_rst_n (rst_n),
        .run        (run),
        .short_window(short_window),
        .n_div      (n_div),
        .count      (count),
        .count_error(count_error),
        .window_done(window_done)
    );

    always #10000 clk = ~clk;

    // div8 starts 3.1 ns off the clk_logic grid so no edge coincides
    initial begin
        #3100;
        forever #(half_period) div8 = ~div8;
    end

    always @(posedge clk) begin
        if (window_done) begin
            windows++;
            total += count;
            if (count > nominal) above++;
            if (count < nominal) below++;
            if (count > nominal + 1 || count < nominal - 1) out_of_range++;
            if (count_error != $signed(count) - 8 * n) error_mismatch++;
            $display("window %0d count %0d error %0d", windows, count, count_error);
        end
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
        int expected_total;

        if (!$value$plusargs("n=%d", n)) n = 12;
        if (!$value$plusargs("offset_pct=%f", offset_pct)) offset_pct = 0.0;
        // a short window lasts 32 cycles and counts 4N
        if ($test$plusargs("short")) short_window = 1'b1;
        nominal = short_window ? 4 * n : 8 * n;
        n_div = 4'(n);
        // ring at N x 50 MHz, div8 at an eighth of it
        half_period = 0.5 * 8.0 * 20000.0 / n / (1.0 + offset_pct / 100.0);

        #30000 rst_n = 1'b1;
        #100000;
        @(negedge clk) run = 1'b1;
        wait (windows == 20);
        @(negedge clk);

        expected_total = $rtoi(20.0 * real'(nominal) * (1.0 + offset_pct / 100.0) + 0.5);
        $display("N %0d offset %0.2f%%: %0d windows, total %0d, expected %0d, above %0d, below %0d",
                 n, offset_pct, windows, total, expected_total, above, below);
        check("count error is count - 8N", error_mismatch == 0);
        check("every window within one count of its nominal count", out_of_range == 0);
        check("total over 20 windows within one count", total >= expected_total - 1 && total <= expected_total + 1);
        if (offset_pct == 0.0) begin
            check("exact ratio reads the nominal count in every window", above == 0 && below == 0);
        end else if (offset_pct > 0.0) begin
            check("fast div8 reads a count more in some windows", above > 0 && below == 0);
        end else begin
            check("slow div8 reads a count less in some windows", below > 0 && above == 0);
        end

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
