`timescale 1ns / 1ps

module tb_loop_filter;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       load = 1'b0;
    logic [9:0] preset = 10'd512;
    logic       run = 1'b0;
    logic       early = 1'b0;
    logic [3:0] ki_shift = 4'd3;
    logic [3:0] kp_shift = 4'd15;
    logic [9:0] fine;

    int checks = 0;
    int failures = 0;

    loop_filter dut (.*);

    always #10 clk = ~clk;

    task automatic check(input string name, input int got, input int want);
        checks++;
        if (got != want) begin
            failures++;
            $display("FAIL %s: fine %0d, expected %0d", name, got, want);
        end else begin
            $display("ok   %s: fine %0d", name, got);
        end
    endtask

    task automatic start(input int code, input int ki, input int kp);
        @(negedge clk);
        run = 1'b0;
        preset = 10'(code);
        ki_shift = 4'(ki);
        kp_shift = 4'(kp);
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        run = 1'b1;
    endtask

    task automatic decide(input logic value, input int cycles);
        early = value;
        repeat (cycles) @(negedge clk);
    endtask

    initial begin
        #25 rst_n = 1'b1;

        // sign, integral only at 1/8 code a decision
        start(512, 3, 15);
        check("preset loaded", fine, 512);
        decide(1'b1, 80);
        check("early walks fine down 10 codes", fine, 502);
        decide(1'b0, 160);
        check("late walks fine up 20 codes", fine, 522);

        // integral 1/4 code, proportional 1 code
        start(512, 2, 0);
        decide(1'b1, 20);
        check("ki 1/4 kp 1 after 20 early", fine, 506);
        decide(1'b0, 1);
        check("ki 1/4 kp 1 one late", fine, 508);

        // integral 1 code, proportional 1/4 code
        start(512, 0, 2);
        decide(1'b1, 20);
        check("ki 1 kp 1/4 after 20 early", fine, 492);
        decide(1'b0, 1);
        check("ki 1 kp 1/4 one late", fine, 493);

        // rails, with no wind-up beyond them
        start(5, 0, 15);
        decide(1'b1, 20);
        check("clamped at 0", fine, 0);
        decide(1'b0, 1);
        check("leaves 0 at once", fine, 1);
        start(1020, 0, 15);
        decide(1'b0, 20);
        check("clamped at 1023", fine, 1023);
        decide(1'b1, 1);
        check("leaves 1023 at once", fine, 1022);

        // proportional alone cannot pass the rails
        start(0, 15, 0);
        decide(1'b1, 3);
        check("proportional below 0", fine, 0);
        start(1023, 15, 0);
        decide(1'b0, 3);
        check("proportional above 1023", fine, 1023);

        // held while not running
        start(300, 0, 15);
        run = 1'b0;
        decide(1'b1, 10);
        check("held without run", fine, 300);

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
