// the count windows bring fine to within about a count of the target, which is
// too coarse for the injection lock range. the last step therefore reads the
// ring's phase rotation with injection on, at a code SPREAD counts above and
// below that estimate: the rotation rates there are r+ = a (e + d+) and
// r- = a (d- - e), so e = (d- r+ - d+ r-) / (r+ + r-) in codes whatever the slope
// a, and the injection's own frequency shift and pull cancel to first order.
// a rate is the number of flips of sampler A over the cycles between the first
// and the last flip in the window, since each flip is half a ring cycle.
// step_estimate is ready a division after done, long before the band-step
// measurement needs it
module fine_search #(
    parameter int SETTLE       = 6,
    parameter int SPREAD       = 2,
    parameter int PHASE_SETTLE = 4,
    parameter int PHASE_WINDOW = 32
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
    input  logic       early,
    output logic       measuring,
    output logic       injecting,
    output logic [9:0] fine,
    output logic       busy,
    output logic       done,
    output logic [9:0] step_estimate
);

    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] MIDDLE      = 4'd1;
    localparam logic [3:0] END         = 4'd2;
    localparam logic [3:0] INTERPOLATE = 4'd3;
    localparam logic [3:0] WIDTH       = 4'd4;
    localparam logic [3:0] ABOVE       = 4'd5;
    localparam logic [3:0] BELOW       = 4'd6;
    localparam logic [3:0] RATIO       = 4'd7;
    localparam logic [3:0] CORRECT     = 4'd8;
    localparam logic [3:0] ESTIMATE    = 4'd9;

    localparam int TIME_WIDTH = $clog2(PHASE_SETTLE + PHASE_WINDOW + 1);

    logic [3:0]            step;
    logic [2:0]            settle;
    logic [9:0]            middle;
    logic [9:0]            span;
    logic                  up;
    logic [9:0]            centre;
    logic [9:0]            spread;
    logic [9:0]            spread_above;
    logic [9:0]            spread_below;
    logic                  divide_start;
    logic                  divide_done;
    logic [9:0]            dividend;
    logic [21:0]           numerator;
    logic [13:0]           denominator;
    logic [10:0]           quotient;
    logic [9:0]            correction;
    logic                  spread_start;
    logic                  spread_done;
    logic                  spread_valid;
    logic [21:0]           spread_numerator;
    logic [10:0]           spread_quotient;
    logic [9:0]            spread_codes;

    // phase rotation
    logic [TIME_WIDTH-1:0] cycle;
    logic                  early_last;
    logic                  seen;
    logic [TIME_WIDTH-1:0] first;
    logic [TIME_WIDTH-1:0] last;
    logic [TIME_WIDTH-1:0] flips;
    logic [TIME_WIDTH-1:0] flips_above;
    logic [TIME_WIDTH-1:0] time_above;
    logic [TIME_WIDTH-1:0] flips_below;
    logic [TIME_WIDTH-1:0] time_below;
    logic                  window_end;
    logic [21:0]           weight_above;
    logic [21:0]           weight_below;
    logic [13:0]           phase_sum;
    logic                  faster;
    logic                  one_sided;
    logic                  above_rotates;
    logic [TIME_WIDTH:0]   twice_flips;
    logic [TIME_WIDTH-1:0] side_time;
    logic [9:0]            side_spread;
    logic [TIME_WIDTH:0]   side_excess;
    logic                  side_faster;

    assign correction = quotient > 11'd1023 ? 10'd1023 : quotient[9:0];
    assign window_end = cycle == TIME_WIDTH'(PHASE_SETTLE + PHASE_WINDOW - 1);

    // rates cross-multiplied, so that one division gives the correction
    assign weight_above = 22'(spread_below) * 22'(flips_above) * 22'(time_below);
    assign weight_below = 22'(spread_above) * 22'(flips_below) * 22'(time_above);
    assign phase_sum    = 14'(flips_above) * 14'(time_below) + 14'(flips_below) * 14'(time_above);
    assign faster       = weight_above > weight_below;

    // with one side inside a wide lock range, the other side's rate is set
    // against the two counts of the spread, a quarter cycle a reference cycle
    assign one_sided     = (flips_above == '0) != (flips_below == '0);
    assign above_rotates = flips_above != '0;
    assign twice_flips   = {above_rotates ? flips_above : flips_below, 1'b0};
    assign side_time     = above_rotates ? time_above : time_below;
    assign side_spread   = above_rotates ? spread_above : spread_below;
    assign side_excess   = twice_flips > {1'b0, side_time} ? twice_flips - {1'b0, side_time}
                                                           : {1'b0, side_time} - twice_flips;
    assign side_faster   = above_rotates == (twice_flips > {1'b0, side_time});

    // distances in counts are scaled by the 511 codes above the middle or
    // the 512 below it
    always_comb begin
        numerator   = '0;
        denominator = 14'(span);
        dividend    = band_delta;
        case (step)
            INTERPOLATE: dividend = up ? target - middle : middle - target;
            default:     ;
        endcase
        numerator = (22'(dividend) << 9) - (up ? 22'(dividend) : 22'd0);
        if ((step == RATIO || step == CORRECT) && one_sided) begin
            numerator   = 22'(side_spread) * 22'(side_excess);
            denominator = 14'(side_time);
        end else if (step == RATIO || step == CORRECT) begin
            numerator   = faster ? weight_above - weight_below : weight_below - weight_above;
            denominator = phase_sum;
        end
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

    // the spread is divided beside the interpolation
    assign spread_numerator = (22'(SPREAD) << 9) - (up ? 22'(SPREAD) : 22'd0);
    assign spread_codes     = spread_quotient > 11'd1023 ? 10'd1023 : spread_quotient[9:0];

    divider #(
        .NUMERATOR_WIDTH  (22),
        .DENOMINATOR_WIDTH(14),
        .QUOTIENT_WIDTH   (11)
    ) spreading (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (spread_start),
        .numerator  (spread_numerator),
        .denominator(14'(span)),
        .done       (spread_done),
        .quotient   (spread_quotient)
    );

    assign measuring = busy && (step == MIDDLE || step == END) && settle == 3'(SETTLE);
    assign injecting = busy && (step == ABOVE || step == BELOW);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step          <= IDLE;
            settle        <= '0;
            fine          <= 10'd512;
            busy          <= 1'b0;
            done          <= 1'b0;
            divide_start  <= 1'b0;
            spread_start  <= 1'b0;
            spread_valid  <= 1'b0;
            middle        <= '0;
            span          <= '0;
            up            <= 1'b0;
            centre        <= 10'd512;
            spread        <= '0;
            spread_above  <= '0;
            spread_below  <= '0;
            step_estimate <= '0;
            cycle         <= '0;
            early_last    <= 1'b0;
            seen          <= 1'b0;
            first         <= '0;
            last          <= '0;
            flips         <= '0;
            flips_above   <= '0;
            time_above    <= '0;
            flips_below   <= '0;
            time_below    <= '0;
        end else begin
            done         <= 1'b0;
            divide_start <= 1'b0;
            spread_start <= 1'b0;
            if (spread_start)
                spread_valid <= 1'b0;
            else if (spread_done)
                spread_valid <= 1'b1;
            early_last   <= early;
            if (settle != 3'(SETTLE))
                settle <= settle + 1'b1;

            // flips of sampler A, timed from the first one in the window
            if (step == ABOVE || step == BELOW) begin
                cycle <= cycle + 1'b1;
                if (cycle >= TIME_WIDTH'(PHASE_SETTLE) && early != early_last) begin
                    if (!seen) begin
                        seen  <= 1'b1;
                        first <= cycle;
                    end else begin
                        flips <= flips + 1'b1;
                    end
                    last <= cycle;
                end
            end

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
                        span <= up ? (count > middle ? count - middle : 10'd0)
                                   : (count < middle ? middle - count : 10'd0);
                        // beyond the end, or no slope to follow, fine stays at the end
                        spread_start <= 1'b1;
                        if (up ? count > target : count < target) begin
                            divide_start <= 1'b1;
                            step         <= INTERPOLATE;
                        end else begin
                            centre <= fine;
                            step   <= WIDTH;
                        end
                    end
                    INTERPOLATE: if (divide_done) begin
                        centre <= up ? 10'd512 + (correction > 10'd511 ? 10'd511 : correction)
                                     : 10'd512 - (correction > 10'd512 ? 10'd512 : correction);
                        step   <= WIDTH;
                    end
                    // with no slope the spread saturates, and the rails bound it
                    WIDTH: if (spread_valid) begin
                        spread_above <= spread_codes > 10'd1023 - centre ? 10'd1023 - centre : spread_codes;
                        spread_below <= spread_codes > centre ? centre : spread_codes;
                        fine         <= spread_codes > 10'd1023 - centre ? 10'd1023 : centre + spread_codes;
                        spread       <= spread_codes;
                        cycle        <= '0;
                        seen         <= 1'b0;
                        flips        <= '0;
                        step         <= ABOVE;
                    end
                    ABOVE: if (window_end) begin
                        flips_above <= flips;
                        time_above  <= last - first;
                        fine        <= spread > centre ? 10'd0 : centre - spread;
                        cycle       <= '0;
                        seen        <= 1'b0;
                        flips       <= '0;
                        step        <= BELOW;
                    end
                    BELOW: if (window_end) begin
                        flips_below <= flips;
                        time_below  <= last - first;
                        fine        <= centre;
                        step        <= RATIO;
                    end
                    RATIO: begin
                        divide_start <= 1'b1;
                        if (flips_above == '0 && flips_below == '0) begin
                            done <= 1'b1;
                            step <= ESTIMATE;
                        end else begin
                            step <= CORRECT;
                        end
                    end
                    CORRECT: if (divide_done) begin
                        if (one_sided ? side_faster : faster)
                            fine <= correction > centre ? 10'd0 : centre - correction;
                        else
                            fine <= correction > 10'd1023 - centre ? 10'd1023 : centre + correction;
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
