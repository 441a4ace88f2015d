`timescale 1ps / 1fs

// the input is in picoseconds of ring timing, (T / 2 pi) sin(2 pi phase), which
// near a crossing is the time since that crossing
module ssbbpd_model (
    input  logic       sample,
    input  real        phase,
    input  real        period_ps,
    input  real        lead_ui,
    input  real        offset_ps,
    input  logic       short,
    input  logic [5:0] trim,
    input  longint     seed,
    input  int         stream,
    output logic       early
);

    import model_parameters::*;

    longint unsigned state;
    logic            decision;
    real             signal_ps;
    real             input_ps;

    initial begin
        state = model_random::seeded(seed, 64'(stream));
        early = 1'b0;
    end

    always @(sample) begin
        signal_ps = short ? 0.0 : period_ps / 6.283185307179586 * $sin(6.283185307179586 * (phase + lead_ui));
        input_ps = signal_ps + offset_ps + (real'(trim) - 32.0) * trim_step_ps
                 + model_random::gaussian(state) * sampler_noise_ps;
        if (input_ps < aperture_ps / 2.0 && input_ps > -aperture_ps / 2.0)
            decision = model_random::uniform(state) < 0.5;
        else
            decision = input_ps > 0.0;
        fork
            begin
                automatic logic level = decision;
                #(sampler_delay_ps);
                early = level;
            end
        join_none
    end

endmodule
