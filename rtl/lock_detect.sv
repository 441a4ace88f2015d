// lock is found when two consecutive count windows read a count error of
// zero and early is live. early is live when the last 32 decisions contain no
// run of 16 or more equal decisions, which is the same as no such run having
// ended within the last 17 decisions. any 16 equal decisions form such a run,
// so the rule also asks for a toggle in each 16-cycle half of the last 32.
// the history before tracking starts counts as stuck.
//
// once locked, lock is lost when the count error summed over every window
// since lock exceeds 1 in magnitude, or when fine sits at 0 or 1023 with band
// at 0 or 31 for a whole window. the sum is not cleared between windows
// because a ring that slips by less than one count a window (0.9% at N = 12
// reads 0 or 1 each window) would otherwise never be caught.
//
// band tracking in LOCKED is not built. it needs the band step measured by
// the band search, and must follow two rules: the fine window that triggers a
// band step is wider than the largest band step (the middle 80% of fine), and
// one drift causes exactly one band step.
module lock_detect #(
    parameter int ERROR_WIDTH = 11
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          tracking,
    input  logic                          locked,
    input  logic                          early,
    input  logic                          window_done,
    input  logic signed [ERROR_WIDTH-1:0] count_error,
    input  logic [9:0]                    fine,
    input  logic [4:0]                    band,
    output logic                          lock,
    output logic                          loss
);

    localparam int SUM_WIDTH = ERROR_WIDTH + 1;

    logic                        early_last;
    logic [4:0]                  run_length;
    logic [4:0]                  run_length_next;
    logic [4:0]                  quiet;
    logic                        live;
    logic [1:0]                  good_windows;
    logic signed [SUM_WIDTH-1:0] error_sum;
    logic signed [SUM_WIDTH-1:0] error_sum_next;
    logic                        at_rails;
    logic                        at_rails_window;
    logic                        slipped;
    logic                        railed;

    // early activity
    always_comb begin
        if (early != early_last)
            run_length_next = 5'd1;
        else if (run_length < 5'd16)
            run_length_next = run_length + 1'b1;
        else
            run_length_next = run_length;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_last <= 1'b0;
            run_length <= 5'd16;
            quiet      <= '0;
        end else begin
            early_last <= early;
            if (!tracking) begin
                run_length <= 5'd16;
                quiet      <= '0;
            end else begin
                run_length <= run_length_next;
                if (run_length_next == 5'd16)
                    quiet <= '0;
                else if (quiet < 5'd17)
                    quiet <= quiet + 1'b1;
            end
        end
    end

    assign live = quiet == 5'd17;

    // count windows
    assign at_rails = (fine == 10'd0 || fine == 10'd1023) && (band == 5'd0 || band == 5'd31);
    assign error_sum_next = error_sum + SUM_WIDTH'(count_error);
    assign slipped = error_sum_next > 1 || error_sum_next < -1;
    assign railed = at_rails_window && at_rails;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_windows    <= '0;
            error_sum       <= '0;
            at_rails_window <= 1'b1;
            loss            <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (!tracking) begin
                good_windows    <= '0;
                error_sum       <= '0;
                at_rails_window <= 1'b1;
            end else if (window_done) begin
                at_rails_window <= 1'b1;
                if (locked && (slipped || railed)) begin
                    good_windows <= '0;
                    error_sum    <= '0;
                    loss         <= 1'b1;
                end else begin
                    if (count_error != 0)
                        good_windows <= '0;
                    else if (good_windows != 2'd2)
                        good_windows <= good_windows + 1'b1;
                    error_sum <= locked ? error_sum_next : '0;
                end
            end else begin
                at_rails_window <= at_rails_window && at_rails;
            end
        end
    end

    assign lock = !locked && good_windows == 2'd2 && live;

endmodule
