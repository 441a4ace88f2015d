`timescale 1ps / 1fs

// three divide-by-two stages, div8 is the top bit of a ring cycle count
module prescaler_model (
    input  logic ring,
    output logic div8
);

    import model_parameters::*;

    logic [2:0] cycles = 3'd0;

    initial div8 = 1'b0;

    // the delayed edge runs in its own process, see frontend_model
    always @(posedge ring) begin
        cycles = cycles + 1'b1;
        fork
            begin
                automatic logic level = cycles[2];
                #(prescaler_delay_ps);
                div8 = level;
            end
        join_none
    end

endmodule
