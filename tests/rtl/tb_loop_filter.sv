`timescale 1ns / 1ps

module tb_loop_filter;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       load = 1'b0;
    logic [9:0] preset = 10'd512;
    logic       run = 1'b0;
    logic       acquire = 1'b0;
    logic       refine  = 1'b0;
    logic       nudge = 1'b0;
    logic       both = 1'b0;
    logic       early = 1'b0;
    logic       early_fall = 1'b0;
    logic [3:0] ki_shift = 4'd3;
    logic [3:0] kp_shift = 4'd15;
    logic [9:0] fine;
    logic       coarse;
    logic       converged;
    logic       settled;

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
        early_fall = value;
        repeat (cycles) @(negedge clk);
    endtask

    task automatic decide_pair(input logic rise, input logic fall, input int cycles);
        early = rise;
        early_fall = fall;
        repeat (cycles) @(negedge clk);
    endtask

    task automatic flag(input string name, input bit pass);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s", name);
        end else begin
            $display("ok   %s", name);
        end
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

        // acquisition at 8 codes, halved at each change of sign
        start(512, 3, 15);
        flag("a preset load leaves the gear settled", settled && converged);
        decide(1'b0, 1);
        acquire = 1'b1;
        @(negedge clk);
        acquire = 1'b0;
        flag("acquire restarts the gear", !settled && !converged);
        decide(1'b1, 3);
        check("acquisition walks 8 codes a decision", fine, 488);
        decide(1'b0, 1);
        check("the first change of sign halves the step", fine, 492);
        decide(1'b1, 1);
        check("the second halves it again", fine, 490);
        decide(1'b0, 1);
        decide(1'b1, 1);
        flag("converged at half a code", converged && !settled);
        decide(1'b0, 1);
        decide(1'b1, 1);
        flag("settled at the register gain", settled);
        decide(1'b0, 8);
        check("then 1/8 code a decision", fine, 492);

        // both edges: agreeing decisions step, disagreeing ones cancel
        start(512, 0, 15);
        both = 1'b1;
        decide_pair(1'b1, 1'b1, 4);
        check("both edges early walk fine down", fine, 508);
        decide_pair(1'b1, 1'b0, 10);
        check("disagreeing edges hold fine", fine, 508);
        decide_pair(1'b0, 1'b0, 2);
        check("both edges late walk fine up", fine, 510);
        start(512, 3, 15);
        both = 1'b1;
        acquire = 1'b1;
        @(negedge clk);
        acquire = 1'b0;
        decide_pair(1'b1, 1'b0, 3);
        flag("three disagreeing cycles leave the gear", !converged);
        decide_pair(1'b1, 1'b0, 16);
        flag("every four disagreeing cycles halve the step", converged);
        both = 1'b0;

        // nudge brings the step back to one code, no further
        start(512, 3, 15);
        nudge = 1'b1;
        @(negedge clk);
        nudge = 1'b0;
        flag("nudge from settled leaves one code a decision", !coarse && !converged && !settled);
        decide(1'b1, 2);
        check("then one code a decision", fine, 510);
        acquire = 1'b1;
        @(negedge clk);
        acquire = 1'b0;
        flag("acquisition is coarse", coarse);

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
