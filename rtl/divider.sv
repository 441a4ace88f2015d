// quotient rounded to the nearest integer, saturated at all ones, and all
// ones for a zero denominator
module divider #(
    parameter int NUMERATOR_WIDTH   = 24,
    parameter int DENOMINATOR_WIDTH = 16,
    parameter int QUOTIENT_WIDTH    = 11
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         start,
    input  logic [NUMERATOR_WIDTH-1:0]   numerator,
    input  logic [DENOMINATOR_WIDTH-1:0] denominator,
    output logic                         done,
    output logic [QUOTIENT_WIDTH-1:0]    quotient
);

    localparam int DIVISOR_WIDTH   = DENOMINATOR_WIDTH + 1;
    localparam int REMAINDER_WIDTH = DIVISOR_WIDTH + QUOTIENT_WIDTH > NUMERATOR_WIDTH + 2
                                   ? DIVISOR_WIDTH + QUOTIENT_WIDTH : NUMERATOR_WIDTH + 2;
    localparam int STEP_WIDTH      = $clog2(QUOTIENT_WIDTH + 1);

    logic [REMAINDER_WIDTH-1:0] remainder;
    logic [REMAINDER_WIDTH-1:0] divisor;
    logic [REMAINDER_WIDTH-1:0] trial;
    logic [STEP_WIDTH-1:0]      step;
    logic                       busy;

    // (2 numerator + denominator) / (2 denominator) rounds to nearest
    assign trial = divisor << step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            divisor   <= '0;
            step      <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            quotient  <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= (REMAINDER_WIDTH'(numerator) << 1) + REMAINDER_WIDTH'(denominator);
                divisor   <= REMAINDER_WIDTH'(denominator) << 1;
                step      <= STEP_WIDTH'(QUOTIENT_WIDTH - 1);
                quotient  <= '0;
                busy      <= 1'b1;
            end else if (busy) begin
                if (divisor == '0) begin
                    quotient <= '1;
                    busy     <= 1'b0;
                    done     <= 1'b1;
                end else if (step == STEP_WIDTH'(QUOTIENT_WIDTH - 1)
                             && (remainder >> (QUOTIENT_WIDTH - 1)) >= (divisor << 1)) begin
                    quotient <= '1;
                    busy     <= 1'b0;
                    done     <= 1'b1;
                end else begin
                    if (remainder >= trial) begin
                        remainder      <= remainder - trial;
                        quotient[step] <= 1'b1;
                    end
                    if (step == '0) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        step <= step - 1'b1;
                    end
                end
            end
        end
    end

endmodule
