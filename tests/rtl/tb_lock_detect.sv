`timescale 1ns / 1ps

module tb_lock_detect;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               tracking = 1'b0;
    logic               locked = 1'b0;
    logic               early = 1'b0;
    logic               balanced = 1'b0;
    logic               window_done = 1'b0;
    logic signed [10:0] count_error = '0;
    logic [9:0]         fine = 10'd512;
    logic [4:0]         band = 5'd16;
    logic               live;
    logic               lock;
    logic               loss;

    int  checks = 0;
    int  failures = 0;
    int  lock_seen = 0;
    int  loss_seen = 0;
    int  cycle = 0;
    int  pattern_run = 1;

    lock_detect dut (.*);

    always #10 clk = ~clk;

    // the sequencer's part: lock and loss move the state
    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (!tracking)
            locked <= 1'b0;
        else if (lock)
            locked <= 1'b1;
        else if (loss)
            locked <= 1'b0;
        if (lock) lock_seen++;
        if (loss) loss_seen++;
    end

    // early toggles after every pattern_run decisions, pattern_run 0 holds it
    always @(negedge clk) begin
        if (pattern_run > 0 && cycle % pattern_run == 0)
            early <= ~early;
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

    task automatic restart(input int run_length);
        @(negedge clk);
        tracking = 1'b0;
        pattern_run = run_length;
        fine = 10'd512;
        band = 5'd16;
        repeat (2) @(negedge clk);
        tracking = 1'b1;
        lock_seen = 0;
        loss_seen = 0;
    endtask

    task automatic window(input int error);
        repeat (63) @(negedge clk);
        count_error = 11'(error);
        window_done = 1'b1;
        @(negedge clk);
        window_done = 1'b0;
        count_error = '0;
    endtask

    initial begin
        #25 rst_n = 1'b1;

        // lock after two zero-error windows
        restart(1);
        window(0);
        repeat (3) @(negedge clk);
        check("no lock after one good window", lock_seen == 0 && !locked);
        window(0);
        repeat (3) @(negedge clk);
        check("lock after two good windows", locked);

        restart(1);
        window(0);
        window(1);
        repeat (3) @(negedge clk);
        check("no lock on a window one count off", !locked);
        window(0);
        repeat (3) @(negedge clk);
        check("lock on a good window after one a count off", locked);

        restart(1);
        window(-1);
        window(1);
        repeat (3) @(negedge clk);
        check("lock on two windows a count off either way", locked);

        restart(1);
        window(1);
        window(1);
        repeat (3) @(negedge clk);
        check("no lock on two windows a count off the same way", !locked);

        restart(1);
        window(0);
        window(2);
        window(0);
        repeat (3) @(negedge clk);
        check("a window two counts off restarts the count", !locked);
        window(0);
        repeat (3) @(negedge clk);
        check("lock after two more good windows", locked);

        // early activity
        restart(0);
        repeat (10) window(0);
        check("no lock while early is stuck", lock_seen == 0);
        restart(16);
        repeat (10) window(0);
        check("no lock with runs of 16", lock_seen == 0);
        restart(15);
        repeat (2) window(0);
        repeat (3) @(negedge clk);
        check("lock with runs of 15", locked);
        restart(0);
        balanced = 1'b1;
        repeat (2) window(0);
        repeat (3) @(negedge clk);
        check("lock while held between disagreeing decisions", locked);
        balanced = 1'b0;

        // count error summed since lock
        restart(1);
        repeat (2) window(0);
        repeat (3) @(negedge clk);
        window(1);
        window(-1);
        window(1);
        window(0);
        window(-1);
        window(-1);
        window(1);
        check("errors of one that cancel keep lock", locked && loss_seen == 0);
        window(1);
        window(1);
        repeat (3) @(negedge clk);
        check("two ones in a row lose lock", !locked && loss_seen == 1);

        restart(1);
        repeat (2) window(0);
        repeat (3) @(negedge clk);
        window(2);
        repeat (3) @(negedge clk);
        check("an error of two loses lock", !locked && loss_seen == 1);
        repeat (3) window(0);
        check("relock needs two fresh windows", lock_seen == 2);

        // rails
        restart(1);
        repeat (2) window(0);
        fine = 10'd1023;
        band = 5'd30;
        repeat (3) window(0);
        check("fine at its rail with band inside keeps lock", locked);
        band = 5'd31;
        window(0);
        repeat (3) @(negedge clk);
        check("fine and band at their rails lose lock", !locked && loss_seen == 1);

        restart(1);
        repeat (2) window(0);
        fine = 10'd0;
        band = 5'd0;
        repeat (40) @(negedge clk);
        fine = 10'd1;
        @(negedge clk);
        fine = 10'd0;
        window(0);
        repeat (3) @(negedge clk);
        check("rails must hold for a whole window", locked && loss_seen == 0);
        window(0);
        repeat (3) @(negedge clk);
        check("bottom rails lose lock", !locked && loss_seen == 1);

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
