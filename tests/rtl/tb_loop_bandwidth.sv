`timescale 1ps / 1fs

module tb_loop_bandwidth;

    localparam int  STEPS = 200;
    localparam int  HOLD = 300;
    localparam real BETA = 0.5;
    localparam real PS_PER_CODE = 1.0;
    localparam real RING_SIGMA = 0.3;

    logic       clk = 1'b1;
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
    logic [3:0] ki_shift;
    logic [3:0] kp_shift;
    logic [9:0] fine;
    logic       coarse;
    logic       converged;
    logic       settled;

    int  seed = 1;
    int  checks = 0;
    int  failures = 0;
    real phase = 0.0;
    real target = 512.0;
    real response [HOLD];
    real sampler_sigma;

    loop_filter dut (.*);

    always #10000 clk = ~clk;

    function automatic real gaussian(input real sigma);
        return sigma * $dist_normal(seed, 0, 100000) / 100000.0;
    endfunction

    // injected ring in phase, ps of p1 crossing ahead of the reference edge
    always @(negedge clk) begin
        real drift;
        real sampled;
        drift = (fine - target) * PS_PER_CODE;
        sampled = phase + drift + gaussian(RING_SIGMA);
        phase = (1.0 - BETA) * sampled;
        early <= sampled + gaussian(sampler_sigma) > 0.0;
        #10000;
        drift = (fine - target) * PS_PER_CODE;
        phase = (1.0 - BETA) * (phase + drift + gaussian(RING_SIGMA));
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
        real  start;
        real  final_value;
        real  tau;
        real  bandwidth_mhz;
        int   ki;
        int   kp;

        if (!$value$plusargs("ki=%d", ki)) ki = 3;
        if (!$value$plusargs("kp=%d", kp)) kp = 15;
        if (!$value$plusargs("sigma_ps=%f", sampler_sigma)) sampler_sigma = 1.0;
        ki_shift = 4'(ki);
        kp_shift = 4'(kp);
        foreach (response[i]) response[i] = 0.0;

        #25000 rst_n = 1'b1;
        @(posedge clk) load <= 1'b1;
        @(posedge clk) begin
            load <= 1'b0;
            run <= 1'b1;
        end
        repeat (HOLD) @(posedge clk);

        // the target steps one code up and down, and the integral is averaged
        for (int step = 0; step < STEPS; step++) begin
            real sign;
            sign = step % 2 == 0 ? 1.0 : -1.0;
            @(posedge clk);
            start = dut.integral / 256.0;
            target = target + sign;
            for (int k = 0; k < HOLD; k++) begin
                @(posedge clk);
                #1;
                response[k] += sign * (dut.integral / 256.0 - start) / STEPS;
            end
        end

        final_value = 0.0;
        for (int k = HOLD - 50; k < HOLD; k++) final_value += response[k] / 50.0;
        tau = HOLD;
        for (int k = 1; k < HOLD; k++) begin
            if (response[k] >= 0.632 * final_value) begin
                tau = k - 1 + (0.632 * final_value - response[k-1]) / (response[k] - response[k-1]);
                break;
            end
        end
        bandwidth_mhz = 50.0 / (2.0 * 3.14159265 * tau);
        $display("ki_shift %0d kp_shift %0d sampler %0.1f ps rms: final %0.3f codes, tau %0.2f cycles, bandwidth %0.2f MHz",
                 ki, kp, sampler_sigma, final_value, tau, bandwidth_mhz);
        check("a one-code step settles to one code", final_value > 0.9 && final_value < 1.1);
        if (ki == 3 && kp == 15 && sampler_sigma == 1.0)
            check("default gains track at 0.8 to 1.8 MHz", bandwidth_mhz > 0.8 && bandwidth_mhz < 1.8);

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
