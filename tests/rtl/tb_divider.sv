`timescale 1ns / 1ps

module tb_divider;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [21:0] numerator = '0;
    logic [13:0] denominator = '0;
    logic        done;
    logic [10:0] quotient;

    int checks = 0;
    int failures = 0;
    int seed = 7;

    divider #(
        .NUMERATOR_WIDTH  (22),
        .DENOMINATOR_WIDTH(14),
        .QUOTIENT_WIDTH   (11)
    ) dut (.*);

    always #10 clk = ~clk;

    // (2n + d) / 2d is n / d rounded half up, and the quotient saturates
    function automatic longint expected(input longint n, input longint d);
        longint q;
        if (d == 0) return 2047;
        q = (2 * n + d) / (2 * d);
        return q > 2047 ? 2047 : q;
    endfunction

    task automatic divide(input longint n, input longint d, input bit report);
        @(negedge clk);
        numerator = 22'(n);
        denominator = 14'(d);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (!done) @(negedge clk);
        checks++;
        if (quotient != 11'(expected(n, d))) begin
            failures++;
            $display("FAIL %0d / %0d gave %0d, expected %0d", n, d, quotient, expected(n, d));
        end else if (report) begin
            $display("ok   %0d / %0d = %0d", n, d, quotient);
        end
    endtask

    initial begin
        #25 rst_n = 1'b1;
        divide(7, 2, 1);
        divide(5, 2, 1);
        divide(4, 3, 1);
        divide(5, 3, 1);
        divide(0, 9, 1);
        divide(1023 * 7, 12, 1);
        divide(4194303, 1, 1);
        divide(2047, 1, 1);
        divide(2048, 1, 1);
        divide(12, 0, 1);
        for (int i = 0; i < 2000; i++)
            divide($unsigned($random(seed)) % 4194304, 1 + $unsigned($random(seed)) % 16383, 0);
        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
