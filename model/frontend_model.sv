`timescale 1ps / 1fs

// with hold set the reference stops low at its next falling edge
module frontend_model (
    input  real        duty_error_ps,
    input  real        period_error,
    input  logic [5:0] lengthen,
    input  logic [5:0] shorten,
    input  logic       hold,
    output logic       inj,
    output logic       clk_logic
);

    import model_parameters::*;

    // an intra-assignment delay on a nonblocking assignment holds up the whole
    // process in Verilator, so each delayed edge runs in its own process
    task automatic delay_clk_logic(input logic level);
        fork
            begin
                #(clk_logic_delay_ps);
                clk_logic = level;
            end
        join_none
    endtask

    initial begin
        real period_ps;
        real high_ps;

        inj = 1'b0;
        clk_logic = 1'b1;
        #(1000.0);
        forever begin
            period_ps = 1e12 / ref_hz * (1.0 + period_error);
            high_ps = period_ps / 2.0 + duty_error_ps
                    + (real'(lengthen) - real'(shorten)) * dcc_step_ps;
            inj = 1'b1;
            delay_clk_logic(1'b0);
            #(high_ps);
            inj = 1'b0;
            delay_clk_logic(1'b1);
            #(period_ps - high_ps);
            while (hold) #(period_ps);
        end
    end

endmodule
