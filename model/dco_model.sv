`timescale 1ps / 1fs

// theta counts ring cycles, with p1 - n1 rising at whole cycles and falling at
// half cycles
module dco_model (
    input  logic       pd,
    input  logic       inj,
    input  logic       inj_en,
    input  logic [4:0] band,
    input  logic [9:0] fine,
    input  real        temperature,
    input  real        band_scale,
    input  real        frequency_offset,
    input  real        injection_gain,
    input  real        kick_ui,
    input  logic       kick,
    input  longint     seed,
    output logic       ring,
    output real        frequency,
    output real        sampled_phase,
    output real        sampled_period_ps,
    output logic       sample_rise,
    output logic       sample_fall
);

    import model_parameters::*;

    real             theta = 0.0;
    real             last_ps = 0.0;
    real             noise_ps = 0.0;
    longint          edges = 0;
    longint unsigned state;

    function automatic real target();
        real hz = model_parameters::frequency(int'(band), int'(fine), band_scale);
        hz = hz * (1.0 + temp_coeff * temperature) * (1.0 + frequency_offset);
        return inj_en ? hz : hz * (1.0 + inj_off_shift);
    endfunction

    // correction of one injection edge, in ring cycles
    function automatic real realignment(real phase, real beta);
        real error = phase - $floor(2.0 * phase + 0.5) / 2.0;
        real limit = lock_range_hz / (2.0 * ref_hz);
        real knee = limit / beta;
        real size = error < 0.0 ? -error : error;
        real correction = size <= knee ? beta * size : limit * (0.25 - size) / (0.25 - knee);
        return error < 0.0 ? -correction : correction;
    endfunction

    task automatic advance();
        real now_ps = $realtime;
        real span = (now_ps - last_ps) * 1e-12;
        real hz = target();
        real decay;
        if (tune_tau_ns > 0.0) begin
            decay = $exp(-span / (tune_tau_ns * 1e-9));
            theta = theta + hz * span + (frequency - hz) * tune_tau_ns * 1e-9 * (1.0 - decay);
            frequency = hz + (frequency - hz) * decay;
        end else begin
            theta = theta + frequency * span;
            frequency = hz;
        end
        last_ps = now_ps;
    endtask

    // the ring's own jitter, white in frequency, lumped at the injection edges
    task automatic add_noise();
        real span_ps = $realtime - noise_ps;
        theta = theta + model_random::gaussian(state) * ring_jitter_ps * 1e-12 * frequency
              * $sqrt(span_ps / 10000.0);
        noise_ps = $realtime;
    endtask

    initial begin
        real  wait_ps;
        real  edge_phase;
        bit   ring_edge;
        logic inj_last;
        logic kick_last;
        bit   running;

        state = model_random::seeded(seed, 1);
        ring = 1'b0;
        sample_rise = 1'b0;
        sample_fall = 1'b0;
        sampled_phase = 0.0;
        sampled_period_ps = 1.0;
        frequency = 0.0;
        inj_last = inj;
        kick_last = kick;
        running = 1'b0;
        #1;

        forever begin
            if (pd || !running) begin
                ring = 1'b0;
                wait (!pd);
                running = 1'b1;
                theta = model_random::uniform(state);
                edges = longint'($floor(2.0 * theta));
                ring = edges % 2 == 0;
                frequency = target();
                last_ps = $realtime;
                noise_ps = $realtime;
                inj_last = inj;
            end

            edge_phase = real'(edges + 1) / 2.0;
            wait_ps = (edge_phase - theta) / frequency * 1e12;
            if (wait_ps < 0.0) wait_ps = 0.0;
            ring_edge = 1'b0;
            fork
                begin
                    #(wait_ps);
                    ring_edge = 1'b1;
                end
                @(inj or pd or inj_en or band or fine or kick);
            join_any
            disable fork;

            if (pd) begin
                running = 1'b0;
                continue;
            end
            advance();

            if (ring_edge) begin
                edges++;
                theta = real'(edges) / 2.0;
                ring = edges % 2 == 0;
            end

            if (kick !== kick_last) begin
                kick_last = kick;
                theta = theta + kick_ui;
                edges = longint'($floor(2.0 * theta));
                ring = edges % 2 == 0;
            end

            if (inj !== inj_last) begin
                inj_last = inj;
                add_noise();

                // samplers see the ring sampler_skew_ps after the injection instant
                sampled_phase = theta + frequency * sampler_skew_ps * 1e-12;
                sampled_period_ps = 1e12 / frequency;
                if (inj) sample_rise = !sample_rise;
                else sample_fall = !sample_fall;

                if (inj_en)
                    theta = theta - injection_gain * realignment(theta, inj ? beta_rise : beta_fall);
            end
        end
    end

endmodule
