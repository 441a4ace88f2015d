// 1/f is linear in the switched capacitance, so the band for a target count t is
// 31 c31 (c0 - t) / (t (c0 - c31)), and a band step at a count c changes f by
// u = c (c0 - c31) / (31 c0 c31), given as ratio in 1/4096
module band_search #(
    parameter int SETTLE = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [9:0] target,
    input  logic [9:0] count,
    input  logic       window_done,
    output logic       measuring,
    output logic       coarse,
    output logic [4:0] band,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic [9:0] count_selected,
    output logic [9:0] count_other,
    output logic       other_valid,
    output logic [9:0] ratio
);

    localparam logic [2:0] IDLE      = 3'd0;
    localparam logic [2:0] FASTEST   = 3'd1;
    localparam logic [2:0] SLOWEST   = 3'd2;
    localparam logic [2:0] DIVIDE    = 3'd3;
    localparam logic [2:0] CANDIDATE = 3'd4;
    localparam logic [2:0] NEIGHBOUR = 3'd5;
    localparam logic [2:0] RATIO     = 3'd6;

    logic [2:0]  step;
    logic [2:0]  settle;
    logic [9:0]  count_fastest;
    logic [9:0]  count_slowest;
    logic [9:0]  count_candidate;
    logic [4:0]  candidate;
    logic        divide_start;
    logic        divide_done;
    logic [9:0]  quotient;
    logic [19:0] product;
    logic [33:0] numerator;
    logic [24:0] denominator;
    logic [9:0]  error_candidate;
    logic [9:0]  error_neighbour;
    logic [9:0]  slowest;

    function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
        return a > b ? a - b : b - a;
    endfunction

    // 31 x = (x << 5) - x
    always_comb begin
        if (step == RATIO) begin
            product     = 20'(count_selected) * 20'(count_fastest - count_slowest);
            numerator   = 34'(product) << 12;
            denominator = (25'(count_fastest) * 25'(count_slowest) << 5)
                        - 25'(count_fastest) * 25'(count_slowest);
        end else begin
            product     = 20'(count_slowest) * 20'(count_fastest - target);
            numerator   = (34'(product) << 5) - 34'(product);
            denominator = 25'(target) * 25'(count_fastest - count_slowest);
        end
    end

    divider #(
        .NUMERATOR_WIDTH  (34),
        .DENOMINATOR_WIDTH(25),
        .QUOTIENT_WIDTH   (10)
    ) interpolation (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (divide_start),
        .numerator  (numerator),
        .denominator(denominator),
        .done       (divide_done),
        .quotient   (quotient)
    );

    assign slowest         = count << 1;
    assign error_candidate = distance(count_candidate, target);
    assign error_neighbour = distance(count, target);

    // the end bands lie far from any target, so a half window serves them
    assign coarse = busy && (step == FASTEST || step == SLOWEST);

    // a window starts when measuring rises, after the new band has settled
    assign measuring = busy && (step == FASTEST || step == SLOWEST || step == CANDIDATE || step == NEIGHBOUR)
                       && settle == 3'(SETTLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step            <= IDLE;
            settle          <= '0;
            band            <= '0;
            busy            <= 1'b0;
            done            <= 1'b0;
            fail            <= 1'b0;
            divide_start    <= 1'b0;
            count_fastest   <= '0;
            count_slowest   <= '0;
            count_candidate <= '0;
            candidate       <= '0;
            count_selected  <= '0;
            count_other     <= '0;
            other_valid     <= 1'b0;
            ratio           <= '0;
        end else begin
            done         <= 1'b0;
            divide_start <= 1'b0;
            if (settle != 3'(SETTLE))
                settle <= settle + 1'b1;

            if (start) begin
                step        <= FASTEST;
                settle      <= '0;
                band        <= 5'd0;
                busy        <= 1'b1;
                fail        <= 1'b0;
                other_valid <= 1'b0;
            end else if (busy) begin
                case (step)
                    FASTEST: if (window_done && measuring) begin
                        count_fastest <= count << 1;
                        band          <= 5'd31;
                        settle        <= '0;
                        step          <= SLOWEST;
                    end
                    // a target up to 1/16 beyond an end count is still within the fine
                    // range of that end band, since the half window reads it to 2 counts
                    SLOWEST: if (window_done && measuring) begin
                        count_slowest <= slowest;
                        // end counts a count of each half window apart show no bank at all
                        if (target > count_fastest + (count_fastest >> 4) || target + (slowest >> 4) < slowest
                            || count_fastest <= slowest + 10'd2) begin
                            band           <= target > count_fastest ? 5'd0 : 5'd31;
                            count_selected <= target > count_fastest ? count_fastest : slowest;
                            fail           <= 1'b1;
                            busy           <= 1'b0;
                            done           <= 1'b1;
                            step           <= IDLE;
                        end else if (target >= count_fastest || target <= slowest) begin
                            candidate <= target >= count_fastest ? 5'd0 : 5'd31;
                            band      <= target >= count_fastest ? 5'd0 : 5'd31;
                            settle    <= '0;
                            step      <= CANDIDATE;
                        end else begin
                            divide_start <= 1'b1;
                            step         <= DIVIDE;
                        end
                    end
                    DIVIDE: if (divide_done) begin
                        candidate <= quotient > 10'd31 ? 5'd31 : quotient[4:0];
                        band      <= quotient > 10'd31 ? 5'd31 : quotient[4:0];
                        settle    <= '0;
                        step      <= CANDIDATE;
                    end
                    // a higher band is slower
                    CANDIDATE: if (window_done && measuring) begin
                        count_candidate <= count;
                        settle          <= '0;
                        step            <= NEIGHBOUR;
                        if ((count >= target && candidate != 5'd31) || candidate == 5'd0)
                            band <= candidate + 1'b1;
                        else
                            band <= candidate - 1'b1;
                    end
                    NEIGHBOUR: if (window_done && measuring) begin
                        other_valid <= 1'b1;
                        if (error_neighbour < error_candidate) begin
                            count_selected <= count;
                            count_other    <= count_candidate;
                        end else begin
                            band           <= candidate;
                            count_selected <= count_candidate;
                            count_other    <= count;
                        end
                        divide_start <= 1'b1;
                        done         <= 1'b1;
                        step         <= RATIO;
                    end
                    // the ratio is needed only after the fine search, so done comes first
                    RATIO: if (divide_done) begin
                        ratio <= quotient;
                        busy  <= 1'b0;
                        step  <= IDLE;
                    end
                    default: step <= IDLE;
                endcase
            end
        end
    end

endmodule
