// step_estimate is ready a division after done, long before the band-step
// measurement needs it
module fine_search #(
    parameter int SETTLE        = 6,
    parameter int FINAL_WINDOWS = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [9:0] target,
    input  logic [9:0] count,
    input  logic       window_done,
    input  logic [9:0] count_middle,
    input  logic       middle_valid,
    input  logic [9:0] band_delta,
    output logic       measuring,
    output logic [9:0] fine,
    output logic       busy,
    output logic       done,
    output logic [9:0] step_estimate
);

    localparam logic [2:0] IDLE        = 3'd0;
    localparam logic [2:0] MIDDLE      = 3'd1;
    localparam logic [2:0] END         = 3'd2;
    localparam logic [2:0] INTERPOLATE = 3'd3;
    localparam logic [2:0] RESIDUAL    = 3'd4;
    localparam logic [2:0] CORRECT     = 3'd5;
    localparam logic [2:0] ESTIMATE    = 3'd6;

    localparam int FINAL_WIDTH = 10 + $clog2(FINAL_WINDOWS + 1);

    logic [2:0]             step;
    logic [2:0]             settle;
    logic [1:0]             windows;
    logic [9:0]             middle;
    logic [9:0]             span;
    logic                   up;
    logic [FINAL_WIDTH-1:0] total;
    logic [FINAL_WIDTH-1:0] total_target;
    logic                   fast;
    logic                   divide_start;
    logic                   divide_done;
    logic [FINAL_WIDTH-1:0] dividend;
    logic [21:0]            numerator;
    logic [13:0]            denominator;
    logic [10:0]            quotient;
    logic [9:0]             correction;
    logic [FINAL_WIDTH-1:0] residual;

    assign total_target = FINAL_WIDTH'(target) * FINAL_WIDTH'(FINAL_WINDOWS);
    assign residual     = fast ? total - total_target : total_target - total;
    assign correction   = quotient > 11'd1023 ? 10'd1023 : quotient[9:0];

    // distances in counts are scaled by the 511 codes above the middle or
    // the 512 below it
    always_comb begin
        case (step)
            INTERPOLATE: begin
                dividend    = FINAL_WIDTH'(10'(up ? target - middle : middle - target));
                denominator = 14'(span);
            end
            CORRECT: begin
                dividend    = residual;
                denominator = 14'(span) * 14'(FINAL_WINDOWS);
            end
            default: begin
                dividend    = FINAL_WIDTH'(band_delta);
                denominator = 14'(span);
            end
        endcase
        numerator = (22'(dividend) << 9) - (up ? 22'(dividend) : 22'd0);
    end

    divider #(
        .NUMERATOR_WIDTH  (22),
        .DENOMINATOR_WIDTH(14),
        .QUOTIENT_WIDTH   (11)
    ) interpolation (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (divide_start),
        .numerator  (numerator),
        .denominator(denominator),
        .done       (divide_done),
        .quotient   (quotient)
    );

    assign measuring = busy && (step == MIDDLE || step == END || step == RESIDUAL) && settle == 3'(SETTLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step          <= IDLE;
            settle        <= '0;
            windows       <= '0;
            fine          <= 10'd512;
            busy          <= 1'b0;
            done          <= 1'b0;
            divide_start  <= 1'b0;
            middle        <= '0;
            span          <= '0;
            up            <= 1'b0;
            total         <= '0;
            fast          <= 1'b0;
            step_estimate <= '0;
        end else begin
            done         <= 1'b0;
            divide_start <= 1'b0;
            if (settle != 3'(SETTLE))
                settle <= settle + 1'b1;

            if (start) begin
                busy   <= 1'b1;
                settle <= '0;
                if (middle_valid) begin
                    middle <= count_middle;
                    up     <= target > count_middle;
                    fine   <= target > count_middle ? 10'd1023 : 10'd0;
                    step   <= END;
                end else begin
                    fine <= 10'd512;
                    step <= MIDDLE;
                end
            end else begin
                case (step)
                    MIDDLE: if (window_done && measuring) begin
                        middle <= count;
                        up     <= target > count;
                        fine   <= target > count ? 10'd1023 : 10'd0;
                        settle <= '0;
                        step   <= END;
                    end
                    END: if (window_done && measuring) begin
                        span    <= up ? (count > middle ? count - middle : 10'd0)
                                      : (count < middle ? middle - count : 10'd0);
                        settle  <= '0;
                        windows <= '0;
                        total   <= '0;
                        // beyond the end, or no slope to follow, fine stays at the end
                        if (up ? count > target : count < target) begin
                            divide_start <= 1'b1;
                            step         <= INTERPOLATE;
                        end else begin
                            step <= RESIDUAL;
                        end
                    end
                    INTERPOLATE: if (divide_done) begin
                        fine   <= up ? 10'd512 + (correction > 10'd511 ? 10'd511 : correction)
                                     : 10'd512 - (correction > 10'd512 ? 10'd512 : correction);
                        settle <= '0;
                        step   <= RESIDUAL;
                    end
                    RESIDUAL: if (window_done && measuring) begin
                        total   <= total + FINAL_WIDTH'(count);
                        windows <= windows + 1'b1;
                        if (windows == 2'(FINAL_WINDOWS - 1)) begin
                            fast         <= total + FINAL_WIDTH'(count) > total_target;
                            divide_start <= 1'b1;
                            step         <= CORRECT;
                        end
                    end
                    CORRECT: if (divide_done) begin
                        if (fast)
                            fine <= correction > fine ? 10'd0 : fine - correction;
                        else
                            fine <= correction > 10'd1023 - fine ? 10'd1023 : fine + correction;
                        divide_start <= 1'b1;
                        done         <= 1'b1;
                        step         <= ESTIMATE;
                    end
                    ESTIMATE: if (divide_done) begin
                        step_estimate <= correction;
                        busy          <= 1'b0;
                        step          <= IDLE;
                    end
                    default: step <= IDLE;
                endcase
            end
        end
    end

endmodule
