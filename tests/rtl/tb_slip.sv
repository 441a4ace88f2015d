`timescale 1ps / 1fs

module tb_slip;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               div8 = 1'b0;
    logic               tracking = 1'b0;
    logic               locked = 1'b0;
    logic               early = 1'b0;
    logic [9:0]         count;
    logic signed [10:0] count_error;
    logic               window_done;
    logic               live;
    logic               lock;
    logic               loss;

    real half_period;
    real offset_pct;
    int  start_ps;
    int  checks = 0;
    int  failures = 0;
    int  windows = 0;
    int  slip_start = -1;
    int  loss_window = -1;
    int  largest_error = 0;
    int  bad_windows = 0;

    freq_counter counter (
        .clk        (clk),
        .rst_n      (rst_n),
        .div8       (div8),
        .div8_rst_n (rst_n),
        .run        (tracking),
        .short_window(1'b0),
        .n_div      (4'd12),
        .count      (count),
        .count_error(count_error),
        .window_done(window_done)
    );

    lock_detect detector (
        .clk        (clk),
        .rst_n      (rst_n),
        .tracking   (tracking),
        .locked     (locked),
        .early      (early),
        .balanced   (1'b0),
        .window_done(window_done),
        .count_error(count_error),
        .fine       (10'd512),
        .band       (5'd16),
        .live       (live),
        .lock       (lock),
        .loss       (loss)
    );

    always #10000 clk = ~clk;

    initial begin
        half_period = 0.5 * 8.0 * 20000.0 / 12.0;
        if (!$value$plusargs("start_ps=%d", start_ps)) start_ps = 3100;
        #(start_ps);
        forever #(half_period) div8 = ~div8;
    end

    always @(negedge clk) early <= ~early;

    always @(posedge clk) begin
        if (lock) locked <= 1'b1;
        if (loss) begin
            locked <= 1'b0;
            if (loss_window < 0) loss_window = windows;
        end
        if (window_done) begin
            windows++;
            $display("window %0d count %0d error %0d locked %b", windows, count, count_error, locked);
            if (slip_start >= 0 && windows > slip_start) begin
                if (count_error > largest_error) largest_error = count_error;
                if (-count_error > largest_error) largest_error = -count_error;
                if (offset_pct > 0 ? (count_error != 0 && count_error != 1)
                                   : (count_error != 0 && count_error != -1))
                    bad_windows++;
            end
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
        if (!$value$plusargs("offset_pct=%f", offset_pct)) offset_pct = 0.9;

        #30000 rst_n = 1'b1;
        #100000;
        @(negedge clk) tracking = 1'b1;
        wait (locked);
        repeat (3) @(posedge window_done);
        check("exact ratio holds lock", locked);

        // the ring slips by under one count a window
        @(posedge window_done);
        slip_start = windows;
        half_period = half_period / (1.0 + offset_pct / 100.0);
        wait (windows == slip_start + 8);

        $display("slip of %0.2f%% from window %0d, loss in window %0d", offset_pct, slip_start, loss_window);
        check("each window reads 0 or one count of the slip's sign", bad_windows == 0);
        check("no single window exceeds one count", largest_error <= 1);
        // two counts of slip from any start phase take at most ceil(3 / 0.864) windows
        check("summed error loses lock within 4 windows",
              loss_window > slip_start && loss_window <= slip_start + 4);

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
