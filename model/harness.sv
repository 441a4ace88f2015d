`timescale 1ps / 1fs

module harness;

    import model_parameters::*;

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
    localparam logic [3:0] BAND_SEARCH = 4'd3;
    localparam logic [3:0] FINE_SEARCH = 4'd4;
    localparam logic [3:0] INJECT      = 4'd5;
    localparam logic [3:0] LOCKED      = 4'd7;
    localparam logic [3:0] CROSSING    = 4'd8;
    localparam logic [3:0] REF_HOLD    = 4'd10;

    // scenario controls
    real    temperature = 0.0;
    real    band_scale = 1.0;
    real    frequency_offset = 0.0;
    real    injection_gain = 1.0;
    real    duty_error_ps = 0.0;
    real    offset_a = 0.0;
    real    offset_b = 0.0;
    real    offset_c = 0.0;
    real    lead_a = 0.0;
    real    lead_c = 0.0;
    logic   hold = 1'b0;
    real    kick_ui = 0.0;
    logic   kick = 1'b0;
    longint seed = 1;
    int     n = 12;
    bit     verbose = 0;

    // pins
    logic        inj;
    logic        clk_logic;
    logic        div8;
    logic        ring;
    logic        early_rise;
    logic        early_fall;
    logic        early_cross;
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

    real  frequency;
    real  sampled_phase;
    real  sampled_period_ps;
    logic sample_rise;
    logic sample_fall;

    // bookkeeping
    int     checks = 0;
    int     failures = 0;
    realtime reset_release = 0.0;
    realtime lock_at = -1.0;
    real    fine_residual = 0.0;
    bit     residual_taken = 0;
    real    rise_error_ps = 0.0;
    real    fall_error_ps = 0.0;
    real    largest_rise_error_ps = 0.0;
    real    largest_fall_error_ps = 0.0;
    int     band_steps_up = 0;
    int     band_steps_down = 0;
    bit     watch_steps = 0;
    int     unlocked_edges = 0;
    bit     watch_lock = 0;
    real    rise_sum = 0.0;
    real    rise_square = 0.0;
    real    fall_sum = 0.0;
    real    fall_square = 0.0;
    int     error_samples = 0;

    // blocks
    frontend_model frontend (
        .duty_error_ps(duty_error_ps),
        .period_error (0.0),
        .lengthen     (lengthen),
        .shorten      (shorten),
        .hold         (hold),
        .inj          (inj),
        .clk_logic    (clk_logic)
    );

    dco_model dco (
        .pd               (pd),
        .inj              (inj),
        .inj_en           (inj_en),
        .band             (band),
        .fine             (fine),
        .temperature      (temperature),
        .band_scale       (band_scale),
        .frequency_offset (frequency_offset),
        .injection_gain   (injection_gain),
        .kick_ui          (kick_ui),
        .kick             (kick),
        .seed             (seed),
        .ring             (ring),
        .frequency        (frequency),
        .sampled_phase    (sampled_phase),
        .sampled_period_ps(sampled_period_ps),
        .sample_rise      (sample_rise),
        .sample_fall      (sample_fall)
    );

    ssbbpd_model sampler_a (
        .sample(sample_rise), .phase(sampled_phase), .period_ps(sampled_period_ps), .lead_ui(lead_a),
        .offset_ps(offset_a), .short(short), .trim(trim_a), .seed(seed), .stream(2), .early(early_rise)
    );

    ssbbpd_model sampler_b (
        .sample(sample_fall), .phase(sampled_phase), .period_ps(sampled_period_ps), .lead_ui(lead_a),
        .offset_ps(offset_b), .short(short), .trim(trim_b), .seed(seed), .stream(3), .early(early_fall)
    );

    ssbbpd_model sampler_c (
        .sample(sample_rise), .phase(sampled_phase), .period_ps(sampled_period_ps), .lead_ui(lead_c),
        .offset_ps(offset_c), .short(short), .trim(trim_c), .seed(seed), .stream(4), .early(early_cross)
    );

    prescaler_model prescaler (.ring(ring), .div8(div8));

    ilpll_ctrl dut (.*);

    // pclk near 97 MHz, unrelated to the reference
    always #5150 pclk = ~pclk;

    // checks
    task automatic check(input string name, input bit pass);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s (at %0.3f us)", name, $realtime / 1e6);
        end else begin
            $display("ok   %s", name);
        end
    endtask

    // invariants, held at every clk_logic edge
    always @(posedge clk_logic) begin
        #100;
        assert (!(locked && !inj_en)) else begin
            failures++;
            $display("FAIL assertion: locked without injection at %0.3f us", $realtime / 1e6);
        end
        assert (!(short && inj_en)) else begin
            failures++;
            $display("FAIL assertion: inputs shorted with injection on at %0.3f us", $realtime / 1e6);
        end
        assert (!(pd && (inj_en || locked))) else begin
            failures++;
            $display("FAIL assertion: powered down while injecting at %0.3f us", $realtime / 1e6);
        end
    end

    always @(posedge ref_lost) begin
        #1;
        assert (!inj_en && !locked) else begin
            failures++;
            $display("FAIL assertion: ref_lost with injection or locked at %0.3f us", $realtime / 1e6);
        end
    end

    // a band moves by one step at a time
    logic [4:0] band_last = 5'd16;
    always @(posedge clk_logic) begin
        if (watch_steps && band != band_last) begin
            if (band == band_last + 1'b1) band_steps_up++;
            else if (band == band_last - 1'b1) band_steps_down++;
            else begin
                failures++;
                $display("FAIL assertion: band jumped from %0d to %0d while locked", band_last, band);
            end
        end
        band_last <= band;
    end

    // ring phase at the sampling edges, in ps from the nearer crossing
    function automatic real crossing_error_ps(real phase, real period_ps);
        return (phase - $floor(2.0 * phase + 0.5) / 2.0) * period_ps;
    endfunction

    always @(sample_rise) begin
        rise_error_ps = crossing_error_ps(sampled_phase, sampled_period_ps);
        if (watch_lock && (rise_error_ps > largest_rise_error_ps || -rise_error_ps > largest_rise_error_ps))
            largest_rise_error_ps = rise_error_ps < 0.0 ? -rise_error_ps : rise_error_ps;
        if (watch_lock && !locked) unlocked_edges++;
    end

    always @(sample_fall) begin
        fall_error_ps = crossing_error_ps(sampled_phase, sampled_period_ps);
        if (watch_lock) begin
            rise_sum += rise_error_ps;
            rise_square += rise_error_ps ** 2;
            fall_sum += fall_error_ps;
            fall_square += fall_error_ps ** 2;
            error_samples++;
        end
        if (watch_lock && (fall_error_ps > largest_fall_error_ps || -fall_error_ps > largest_fall_error_ps))
            largest_fall_error_ps = fall_error_ps < 0.0 ? -fall_error_ps : fall_error_ps;
    end

    // residual of the fine search, against the free-running ring at the found code
    always @(state) begin
        if (verbose) $display("%10.3f us state %0d band %0d fine %0d", $realtime / 1e6, state, band, fine);
        if (state == CROSSING && !residual_taken) begin
            fine_residual = model_parameters::frequency(int'(band), int'(fine), band_scale)
                          * (1.0 + temp_coeff * temperature) * (1.0 + frequency_offset)
                          / (real'(n) * ref_hz) - 1.0;
            residual_taken = 1;
        end
        if (state == LOCKED && lock_at < 0.0)
            lock_at = $realtime;
    end

    // bus, driven 1 ns after the pclk edges to stay clear of them
    task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output logic error);
        @(posedge pclk);
        #1000;
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        @(posedge pclk);
        #1000;
        penable = 1'b1;
        @(posedge pclk);
        while (!pready) @(posedge pclk);
        error = pslverr;
        #1000;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output logic error);
        @(posedge pclk);
        #1000;
        psel = 1'b1;
        pwrite = 1'b0;
        paddr = address;
        @(posedge pclk);
        #1000;
        penable = 1'b1;
        @(posedge pclk);
        while (!pready) @(posedge pclk);
        data = prdata;
        error = pslverr;
        #1000;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        logic error;
        apb_write(address, data, error);
        if (error) begin
            failures++;
            $display("FAIL write to %02h answered with an error", address);
        end
    endtask

    task automatic read(input logic [7:0] address, output logic [31:0] data);
        logic error;
        apb_read(address, data, error);
        if (error) begin
            failures++;
            $display("FAIL read of %02h answered with an error", address);
        end
    endtask

    function automatic logic [31:0] control(input int divide, input bit preset = 0, input bit falling = 0,
                                            input logic [3:0] overrides = 4'b0000);
        return {11'd0, falling, overrides, 4'd15, 4'd3, 4'(divide), 2'b00, preset, 1'b1};
    endfunction

    task automatic wait_us(input real time_us);
        #(time_us * 1e6);
    endtask

    task automatic wait_state(input logic [3:0] wanted, input real limit_us, output bit reached);
        realtime give_up = $realtime + limit_us * 1e6;
        reached = 0;
        while ($realtime < give_up) begin
            @(posedge clk_logic or posedge pclk);
            if (state == wanted) begin
                reached = 1;
                break;
            end
        end
    endtask

    // target placement in the band table
    function automatic int nearest_band(real target_hz, int code);
        int  best = 0;
        real best_distance = 1e30;
        for (int b = 0; b < 32; b++) begin
            real distance = $ln(model_parameters::frequency(b, code, 1.0) / target_hz);
            if (distance < 0.0) distance = -distance;
            if (distance < best_distance) begin
                best = b;
                best_distance = distance;
            end
        end
        return best;
    endfunction

    function automatic real placement(string place, int code, real target_hz);
        int b;
        if (place == "between") begin
            b = 0;
            while (b < 30 && model_parameters::frequency(b + 1, 512, 1.0) >= target_hz) b++;
            return target_hz / $sqrt(model_parameters::frequency(b, 512, 1.0)
                                     * model_parameters::frequency(b + 1, 512, 1.0));
        end
        b = nearest_band(target_hz, 512);
        return target_hz / model_parameters::frequency(b, place == "centre" ? 512 : code, 1.0);
    endfunction

    // reset, then the enable write
    task automatic cold_start(input int divide);
        rst_n = 1'b0;
        presetn = 1'b0;
        #(100_000);
        rst_n = 1'b1;
        presetn = 1'b1;
        reset_release = $realtime;
        // the register block's reset synchroniser takes two pclk edges
        repeat (3) @(posedge pclk);
        write(CONTROL, control(divide));
    endtask

    task automatic lock_checks(input string name, input real limit_us);
        bit reached;
        logic [31:0] data;
        wait_state(LOCKED, limit_us, reached);
        check({name, ": LOCKED from reset within the limit"}, reached);
        if (!reached) return;
        $display("lock_time_us = %0.3f", (lock_at - reset_release) / 1e6);
        $display("fine_residual_pct = %0.3f", fine_residual * 100.0);
        $display("half_lock_range_pct = %0.3f", lock_range_hz / (2.0 * real'(n) * ref_hz) * 100.0);
        check({name, ": fine search within half the lock range"},
              (fine_residual < 0.0 ? -fine_residual : fine_residual) <= lock_range_hz / (2.0 * real'(n) * ref_hz));
        // at lock div8 keeps a fixed phase to clk_logic, and a div8 edge next to
        // the sampling edge reads one count either way at random
        read(COUNT, data);
        check({name, ": window count reads 8N within one count"}, data >= 32'(8 * n - 1) && data <= 32'(8 * n + 1));
    endtask

    // trims and dcc code against the model's own offsets and duty error
    task automatic calibration_checks(input string name);
        real residual_a = offset_a + (real'(trim_a) - 32.0) * trim_step_ps;
        real residual_b = offset_b + (real'(trim_b) - 32.0) * trim_step_ps;
        real residual_c = offset_c + (real'(trim_c) - 32.0) * trim_step_ps;
        real ideal_dcc = 64.0 - duty_error_ps / dcc_step_ps;
        real dcc_code = real'(lengthen) - real'(shorten) + 64.0;
        $display("trim_a = %0d trim_b = %0d trim_c = %0d (offsets left %0.2f %0.2f %0.2f ps)",
                 trim_a, trim_b, trim_c, residual_a, residual_b, residual_c);
        $display("dcc_code = %0.0f ideal %0.1f", dcc_code, ideal_dcc);
        check({name, ": sampler offsets trimmed within 1.5 steps"},
              residual_a < 1.5 * trim_step_ps && residual_a > -1.5 * trim_step_ps
              && residual_b < 1.5 * trim_step_ps && residual_b > -1.5 * trim_step_ps
              && residual_c < 1.5 * trim_step_ps && residual_c > -1.5 * trim_step_ps);
        check({name, ": duty code within 1.5 codes of the duty error"},
              dcc_code - ideal_dcc < 1.5 && dcc_code - ideal_dcc > -1.5);
        check({name, ": no calibration or band failure"}, !cal_fail && !band_fail);
    endtask

    task automatic hold_checks(input string name, input real span_us);
        int   before_unlocked;
        logic lost_before;
        // the locked pin follows the state a cycle later
        wait (locked);
        lost_before = lost_lock;
        watch_lock = 1;
        largest_rise_error_ps = 0.0;
        largest_fall_error_ps = 0.0;
        rise_sum = 0.0;
        rise_square = 0.0;
        fall_sum = 0.0;
        fall_square = 0.0;
        error_samples = 0;
        before_unlocked = unlocked_edges;
        wait_us(span_us);
        $display("largest_rise_error_ps = %0.2f", largest_rise_error_ps);
        $display("largest_fall_error_ps = %0.2f", largest_fall_error_ps);
        $display("rise_error_mean_ps = %0.2f rise_error_rms_ps = %0.2f", rise_sum / error_samples,
                 $sqrt(rise_square / error_samples));
        $display("fall_error_mean_ps = %0.2f fall_error_rms_ps = %0.2f", fall_sum / error_samples,
                 $sqrt(fall_square / error_samples));
        if (!(locked && lost_lock == lost_before && unlocked_edges == before_unlocked))
            $display("locked %b lost_lock %b before %b unlocked edges %0d", locked, lost_lock, lost_before,
                     unlocked_edges - before_unlocked);
        check({name, ": lock held"}, locked && lost_lock == lost_before && unlocked_edges == before_unlocked);
        // one dcc code moves the ring's error at the falling edge by 2 step / (2 - beta)
        check({name, ": ring within 10 ps of the rising edge and a dcc code more of the falling one"},
              largest_rise_error_ps < 10.0
              && largest_fall_error_ps < 10.0 + 2.0 * dcc_step_ps / (2.0 - beta_fall));
        watch_lock = 0;
    endtask

    // scenarios
    task automatic scenario_cold_start();
        lock_checks($sformatf("lock at N = %0d", n), 20.0);
        if (lock_at < 0.0) return;
        wait_us(2.0);
        calibration_checks($sformatf("lock at N = %0d", n));
        hold_checks($sformatf("lock at N = %0d", n), 10.0);
    endtask

    task automatic scenario_cal_fail();
        logic [31:0] data;
        bit reached;
        wait_state(BAND_SEARCH, 10.0, reached);
        wait_state(FINE_SEARCH, 20.0, reached);
        $display("trim_a = %0d with an offset of %0.1f ps, trim range %0.1f ps", trim_a, offset_a,
                 32.0 * trim_step_ps);
        check("cal_fail: flag raised", cal_fail);
        check("cal_fail: trim_a kept at its end code", trim_a == 6'd0);
        read(STATUS, data);
        check("cal_fail: status bit reads 1", data[3]);
        wait_state(LOCKED, 20.0, reached);
        check("cal_fail: loop still locks on the end code", reached);
    endtask

    task automatic scenario_band_fail();
        logic [31:0] data;
        bit reached;
        wait_us(15.0);
        check("band_fail: flag raised", band_fail);
        check("band_fail: stays in BAND_SEARCH without injection", state == BAND_SEARCH && !inj_en && !locked);
        check("band_fail: band at the fast end", band == 5'd0);
        read(STATUS, data);
        check("band_fail: status bit reads 1", data[4] && data[8:5] == BAND_SEARCH);
        wait_state(LOCKED, 5.0, reached);
        check("band_fail: never locks", !reached);
    endtask

    task automatic scenario_ref_stop();
        logic [31:0] data;
        logic [4:0]  band_before;
        logic [9:0]  fine_before;
        bit reached;
        realtime stop_at;
        lock_checks("ref_stop", 20.0);
        if (lock_at < 0.0) return;
        wait_us(3.0);
        // the reference stops low at its next falling edge, and the codes are
        // taken once clk_logic has stopped
        hold = 1'b1;
        wait (!inj);
        stop_at = $realtime;
        wait_us(0.1);
        band_before = band;
        fine_before = fine;
        wait_us(0.4);
        check("ref_stop: ref_lost within 0.5 us", ref_lost);
        check("ref_stop: injection off and locked clear", !inj_en && !locked);
        read(STATUS, data);
        check("ref_stop: status read with the reference stopped", data[2] && !data[0]);
        wait_us(2.0 - ($realtime - stop_at) / 1e6);
        check("ref_stop: codes held", band == band_before && fine == fine_before);
        hold = 1'b0;
        wait_us(1.0);
        check("ref_stop: ref_lost clears", !ref_lost);
        check("ref_stop: lost_lock set", lost_lock);
        lock_at = -1.0;
        wait_state(LOCKED, 20.0, reached);
        check("ref_stop: relocked within 20 us", reached);
        if (reached) $display("relock_us = %0.3f", ($realtime - stop_at) / 1e6 - 2.0);
        if (reached) hold_checks("ref_stop", 5.0);
    endtask

    // the die cools until the ring runs 10% fast, so fine falls from near 600
    // through the bottom of its window, and the model's band step of about
    // 340 codes leaves exactly one band step to take
    task automatic scenario_drift();
        real drift = 0.10;
        real ramp_us = 250.0;
        real steps = 500.0;
        logic [4:0] band_start;
        lock_checks("drift", 20.0);
        if (lock_at < 0.0) return;
        wait_us(2.0);
        band_start = band;
        $display("drift from band %0d fine %0d", band, fine);
        watch_steps = 1;
        watch_lock = 1;
        largest_rise_error_ps = 0.0;
        for (int i = 1; i <= int'(steps); i++) begin
            temperature = drift / temp_coeff * real'(i) / steps;
            wait_us(ramp_us / steps);
        end
        wait_us(20.0);
        watch_steps = 0;
        watch_lock = 0;
        $display("drift to band %0d fine %0d, %0d steps to a faster band, %0d to a slower", band, fine,
                 band_steps_down, band_steps_up);
        $display("drift_phase_excursion_ps = %0.2f", largest_rise_error_ps);
        check("drift: exactly one band step, to the slower band",
              band_steps_up == 1 && band_steps_down == 0 && band == band_start + 1'b1);
        check("drift: lock kept", locked && !lost_lock && unlocked_edges == 0);
        check("drift: fine back inside the middle 80%", fine > 10'd102 && fine < 10'd921);
        check("drift: phase within 30 ps of the injection edge", largest_rise_error_ps < 30.0);
    endtask

    task automatic scenario_falling_start();
        logic [31:0] data;
        bit reached;
        // right after the first injection edge, put the ring just past its falling crossing
        wait_state(CROSSING, 20.0, reached);
        @(sample_rise);
        #1;
        kick_ui = 0.52 - (dco.theta - $floor(dco.theta));
        kick = !kick;
        lock_checks("falling_start", 20.0);
        if (lock_at < 0.0) return;
        read(STATUS, data);
        check("falling_start: crossing identified as falling", data[10]);
        wait_us(2.0);
        calibration_checks("falling_start");
        hold_checks("falling_start", 5.0);

        // a half-cycle slip moves the ring to the rising crossing
        kick_ui = 0.5;
        kick = !kick;
        wait_us(3.0);
        read(STATUS, data);
        check("falling_start: the sign follows a half-cycle slip", !data[10]);
        hold_checks("falling_start after the slip", 5.0);
    endtask

    task automatic scenario_duty(input real sign);
        real code_before;
        lock_checks("duty", 20.0);
        if (lock_at < 0.0) return;
        wait_us(2.0);
        calibration_checks(sign > 0.0 ? "duty +1%" : "duty -1%");
        hold_checks(sign > 0.0 ? "duty +1%" : "duty -1%", 5.0);

        // background tracking of a later change
        code_before = real'(lengthen) - real'(shorten) + 64.0;
        // a step back waits 32 periods of 256 cycles, 164 us
        duty_error_ps = duty_error_ps + sign * 3.0 * dcc_step_ps;
        wait_us(200.0);
        $display("dcc_code moved from %0.0f to %0.0f", code_before, real'(lengthen) - real'(shorten) + 64.0);
        calibration_checks(sign > 0.0 ? "duty +1% tracked" : "duty -1% tracked");
    endtask

    task automatic scenario_slip();
        realtime slip_at;
        bit reached;
        lock_checks("slip", 20.0);
        if (lock_at < 0.0) return;
        wait_us(3.0);
        injection_gain = 0.0;
        frequency_offset = 0.009;
        slip_at = $realtime;
        while (locked && $realtime < slip_at + 10e6) @(posedge clk_logic);
        $display("lock_lost_after_us = %0.3f", ($realtime - slip_at) / 1e6);
        check("slip: lock dropped within 5 windows", !locked && $realtime - slip_at < 5.0 * 64.0 * 1e12 / ref_hz);
        wait_us(0.5);
        check("slip: lost_lock set and the search restarted", lost_lock && state != LOCKED);
    endtask

    task automatic scenario_n_change();
        logic [31:0] data;
        bit reached;
        realtime change_at;
        lock_checks("n_change", 20.0);
        if (lock_at < 0.0) return;
        wait_us(2.0);
        n = 10;
        write(CONTROL, control(10));
        change_at = $realtime;
        wait_us(0.5);
        check("n_change: lock left at once", !locked && state != LOCKED);
        lock_at = -1.0;
        wait_state(LOCKED, 20.0, reached);
        check("n_change: relocked at N = 10 within 20 us", reached);
        if (!reached) return;
        $display("relock_us = %0.3f", ($realtime - change_at) / 1e6);
        wait_us(3.0);
        read(COUNT, data);
        check("n_change: window count reads 80 within one count", data >= 32'd79 && data <= 32'd81);
        check("n_change: lost_lock not set by a change of N", !lost_lock);
        hold_checks("n_change", 5.0);
    endtask

    task automatic scenario_registers();
        logic [31:0] data;
        logic        error;
        bit          reached;
        int          lock_band;
        int          lock_fine;
        logic [5:0]  lock_trim_a;
        logic [5:0]  lock_trim_b;
        logic [5:0]  lock_trim_c;
        int          lock_dcc;

        // reset values
        rst_n = 1'b0;
        presetn = 1'b0;
        #(100_000);
        rst_n = 1'b1;
        presetn = 1'b1;
        repeat (12) @(posedge pclk);
        read(CONTROL, data);
        check("registers: control reset value", data == 32'h0000_f3c0);
        read(DCC, data);
        check("registers: dcc reset value", data == 32'd64);
        read(BAND, data);
        check("registers: band reset value", data == 32'd16);
        read(FINE, data);
        check("registers: fine reset value", data == 32'd512);
        read(TRIM_A, data);
        check("registers: trim_a reset value", data == 32'd32);
        read(TRIM_B, data);
        check("registers: trim_b reset value", data == 32'd32);
        read(TRIM_C, data);
        check("registers: trim_c reset value", data == 32'd32);
        read(STATUS, data);
        check("registers: status reset value", data == 32'd0);
        read(BAND_STEP, data);
        check("registers: band step reset value", data == 32'd0);

        // errors
        apb_read(8'h40, data, error);
        check("registers: unmapped read errors", error);
        apb_write(8'h28, 32'd1, error);
        check("registers: unmapped write errors", error);
        apb_write(STATUS, 32'hffff_ffff, error);
        check("registers: status write errors", error);
        apb_write(COUNT, 32'd5, error);
        check("registers: count write errors", error);

        // overrides with the controller disabled reach the pins
        write(BAND, 32'd21);
        write(TRIM_A, 32'd11);
        write(TRIM_B, 32'd45);
        write(TRIM_C, 32'd3);
        write(DCC, 32'd70);
        write(CONTROL, control(12, 0, 0, 4'b0111) & ~32'd1);
        repeat (20) @(posedge clk_logic);
        check("registers: band override", band == 5'd21);
        check("registers: trim override", trim_a == 6'd11 && trim_b == 6'd45 && trim_c == 6'd3);
        check("registers: dcc override", lengthen == 6'd6 && shorten == 6'd0);
        read(DCC, data);
        check("registers: dcc readback", data == 32'd70);
        read(TRIM_C, data);
        check("registers: trim_c readback", data == 32'd3);
        read(CONTROL, data);
        check("registers: control readback", data == (control(12, 0, 0, 4'b0111) & ~32'd1));

        // a cold start finds the codes that preset mode then starts from
        write(CONTROL, control(n));
        reset_release = $realtime;
        wait_state(LOCKED, 25.0, reached);
        check("registers: locks after the overrides are cleared", reached);
        if (!reached) return;
        wait_us(2.0);
        lock_band = int'(band);
        lock_fine = int'(fine);
        lock_trim_a = trim_a;
        lock_trim_b = trim_b;
        lock_trim_c = trim_c;
        lock_dcc = int'(lengthen) - int'(shorten) + 64;
        read(BAND, data);
        check("registers: band reads the live code", data == 32'(lock_band));
        read(FINE, data);
        check("registers: fine reads the live code", data >= 32'(lock_fine - 3) && data <= 32'(lock_fine + 3));
        read(STATUS, data);
        check("registers: status reads LOCKED", data[0] && data[8:5] == LOCKED && !data[1]);
        read(BAND_STEP, data);
        $display("band_step_faster = %0d band_step_slower = %0d", data[9:0], data[25:16]);
        check("registers: band steps measured, the slower one smaller",
              data[9:0] > 10'd100 && data[9:0] < 10'd700 && data[25:16] < data[9:0] && data[25:16] > 10'd100);

        // preset mode from those codes
        write(CONTROL, 32'd0);
        repeat (10) @(posedge clk_logic);
        write(BAND, 32'(lock_band));
        write(FINE, 32'(lock_fine));
        write(TRIM_A, {26'd0, lock_trim_a});
        write(TRIM_B, {26'd0, lock_trim_b});
        write(TRIM_C, {26'd0, lock_trim_c});
        write(DCC, 32'(lock_dcc));
        write(CONTROL, control(n, 1, 0));
        wait_state(INJECT, 1.0, reached);
        check("registers: preset mode enters INJECT at once", reached);
        check("registers: preset codes at the pins", band == 5'(lock_band) && fine >= 10'(lock_fine - 2)
                                                    && fine <= 10'(lock_fine + 2));
        wait_state(LOCKED, 10.0, reached);
        check("registers: preset mode locks", reached);
        if (reached) hold_checks("registers: preset mode", 5.0);
    endtask

    // the band and the trims from their registers: no band search, no offset
    // calibration, no band-step measurement and no band tracking
    task automatic scenario_overrides();
        logic [31:0] data;
        bit          reached;
        int          home;
        home = nearest_band(real'(n) * ref_hz / band_scale, 512);
        rst_n = 1'b0;
        presetn = 1'b0;
        #(100_000);
        rst_n = 1'b1;
        presetn = 1'b1;
        reset_release = $realtime;
        repeat (3) @(posedge pclk);
        write(BAND, 32'(home));
        write(TRIM_A, 32'(32 - int'($floor(offset_a / trim_step_ps + 0.5))));
        write(TRIM_B, 32'(32 - int'($floor(offset_b / trim_step_ps + 0.5))));
        write(TRIM_C, 32'(32 - int'($floor(offset_c / trim_step_ps + 0.5))));
        write(CONTROL, control(n, 0, 0, 4'b0101));
        wait_state(LOCKED, 20.0, reached);
        check("overrides: LOCKED within 20 us", reached);
        if (!reached) return;
        $display("lock_time_us = %0.3f", (lock_at - reset_release) / 1e6);
        wait_us(2.0);
        check("overrides: band and trims from the registers",
              band == 5'(home) && trim_a == 6'(32 - int'($floor(offset_a / trim_step_ps + 0.5))));
        read(STATUS, data);
        check("overrides: no band step, no failure flag", !data[11] && !data[3] && !data[4]);
        calibration_checks("overrides");
        hold_checks("overrides", 5.0);
    endtask

    // preset codes, the ring at its lock point at the first injection edge, then
    // every injection edge from rising edge step_edge on comes step_ps later
    task automatic scenario_phase_step();
        int  preset_band = 16;
        int  preset_fine = 512;
        int  preset_trim_a = 32;
        int  preset_trim_b = 32;
        int  preset_trim_c = 32;
        int  preset_dcc = 64;
        int  step_edge = 8;
        int  cycles_after = 8;
        real step_ps = 100.0;
        real period_ps = 1e12 / ref_hz;
        real duty_before;
        void'($value$plusargs("band=%d", preset_band));
        void'($value$plusargs("fine=%d", preset_fine));
        void'($value$plusargs("trim_a=%d", preset_trim_a));
        void'($value$plusargs("trim_b=%d", preset_trim_b));
        void'($value$plusargs("trim_c=%d", preset_trim_c));
        void'($value$plusargs("dcc=%d", preset_dcc));
        void'($value$plusargs("step_edge=%d", step_edge));
        void'($value$plusargs("after=%d", cycles_after));
        void'($value$plusargs("step_ps=%f", step_ps));
        void'($value$plusargs("duty_error_ps=%f", duty_error_ps));
        if (step_edge < 2) $fatal(1, "+step_edge=%0d: the step needs two cycles of injection before it", step_edge);

        // preset mode from the given codes
        write(CONTROL, 32'd0);
        repeat (10) @(posedge clk_logic);
        write(BAND, 32'(preset_band));
        write(FINE, 32'(preset_fine));
        write(TRIM_A, 32'(preset_trim_a));
        write(TRIM_B, 32'(preset_trim_b));
        write(TRIM_C, 32'(preset_trim_c));
        write(DCC, 32'(preset_dcc));
        write(CONTROL, control(n, 1, 0));
        wait (inj_en);
        @(negedge inj);

        // ring phase against every injection edge, before the sampler's skew
        fork
            forever begin
                real phase;
                @(sample_rise or sample_fall);
                phase = sampled_phase - sampler_skew_ps / sampled_period_ps;
                $display("edge %0.3f %s %0.4f %0d", $realtime / 1e3, inj ? "rise" : "fall",
                         -(phase - $floor(2.0 * phase + 0.5) / 2.0) * sampled_period_ps, fine);
            end
        join_none

        // the model's injection instant is the lock point, so a ring crossing
        // at the first rising edge starts in lock
        @(sample_rise);
        #1;
        kick_ui = $floor(dco.theta + 0.5) - dco.theta;
        kick = !kick;

        // the low phase of one reference cycle is lengthened by the step, so its
        // falling edge keeps its time and the next rising edge moves
        repeat (step_edge - 1) @(negedge inj);
        duty_before = duty_error_ps;
        force frontend.period_error = step_ps / period_ps;
        duty_error_ps = duty_before - step_ps / 2.0;
        @(negedge inj);
        // release would keep the forced value on a port bound to a constant
        force frontend.period_error = 0.0;
        duty_error_ps = duty_before;
        @(posedge inj);
        $display("step_at_ns = %0.3f", $realtime / 1e3);
        #((real'(cycles_after) - 0.25) * period_ps);
        disable fork;
        check("phase_step: injection on through the step", inj_en && (state == INJECT || state == LOCKED));
    endtask

    // watchdog
    initial begin
        real limit_us;
        if (!$value$plusargs("limit_us=%f", limit_us)) limit_us = 500.0;
        #(limit_us * 1e6);
        $display("FAIL the scenario ran past %0.0f us", limit_us);
        failures++;
        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    initial begin
        string path;
        string scenario;
        string place;
        int    code;
        real   scale;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
        if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario=NAME given");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("n=%d", n)) n = 12;
        if ($test$plusargs("verbose")) verbose = 1;
        model_parameters::load(path);
        offset_a = offset_a_ps;
        offset_b = offset_b_ps;
        offset_c = offset_c_ps;
        lead_c = cross_lead_ui;

        if ($value$plusargs("band_scale=%f", scale)) band_scale = scale;
        else if ($value$plusargs("place_fine=%d", code)) band_scale = placement("fine", code, real'(n) * ref_hz);
        else if ($value$plusargs("place=%s", place)) band_scale = placement(place, 512, real'(n) * ref_hz);
        $display("scenario %s, N = %0d, band table scaled by %0.5f, seed %0d", scenario, n, band_scale, seed);

        case (scenario)
            "cal_fail": offset_a = 32.0 * trim_step_ps + 18.0;
            "band_fail": band_scale = 0.5;
            "duty_plus": duty_error_ps = 0.01 * 1e12 / ref_hz;
            "duty_minus": duty_error_ps = -0.01 * 1e12 / ref_hz;
            "falling_start": duty_error_ps = 0.01 * 1e12 / ref_hz;
            default: ;
        endcase

        if (scenario != "registers" && scenario != "overrides") cold_start(n);

        case (scenario)
            "cold_start":    scenario_cold_start();
            "cal_fail":      scenario_cal_fail();
            "band_fail":     scenario_band_fail();
            "ref_stop":      scenario_ref_stop();
            "drift":         scenario_drift();
            "falling_start": scenario_falling_start();
            "duty_plus":     scenario_duty(1.0);
            "duty_minus":    scenario_duty(-1.0);
            "slip":          scenario_slip();
            "n_change":      scenario_n_change();
            "registers":     scenario_registers();
            "overrides":     scenario_overrides();
            "phase_step":    scenario_phase_step();
            default: $fatal(1, "unknown scenario %s", scenario);
        endcase

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
