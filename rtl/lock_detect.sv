// at lock div8 keeps a fixed phase to clk_logic, so when a div8 edge lies near
// the sampling edge any move of the ring's phase reads as one count either way
// in one window and back in a later one. lock therefore also takes a window of
// zero after one a count off, or two a count off in opposite directions.
//
// the error is summed over every window since lock and not cleared, because a
// ring that slips by less than one count a window (0.9% at N = 12 reads 0 or 1
// each window) would otherwise never be caught
module lock_detect #(
    parameter int ERROR_WIDTH = 11
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          tracking,
    input  logic                          locked,
    input  logic                          early,
    input  logic                          balanced,
    input  logic                          window_done,
    input  logic signed [ERROR_WIDTH-1:0] count_error,
    input  logic [9:0]                    fine,
    input  logic [4:0]                    band,
    output logic                          live,
    output logic                          lock,
    output logic                          loss
);

    localparam int SUM_WIDTH = ERROR_WIDTH + 1;

    logic                        early_last;
    logic [4:0]                  run_length;
    logic [4:0]                  run_length_next;
    logic [4:0]                  quiet;
    logic                        counted;
    logic                        paired;
    logic signed [ERROR_WIDTH-1:0] last_error;
    logic                        within_one;
    logic signed [SUM_WIDTH-1:0] error_sum;
    logic signed [SUM_WIDTH-1:0] error_sum_next;
    logic                        at_rails;
    logic                        at_rails_window;
    logic                        slipped;
    logic                        railed;

    // early activity
    always_comb begin
        if (early != early_last || balanced)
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
    assign within_one = count_error <= 1 && count_error >= -1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counted         <= 1'b0;
            paired          <= 1'b0;
            last_error      <= '0;
            error_sum       <= '0;
            at_rails_window <= 1'b1;
            loss            <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (!tracking) begin
                counted         <= 1'b0;
                paired          <= 1'b0;
                error_sum       <= '0;
                at_rails_window <= 1'b1;
            end else if (window_done) begin
                at_rails_window <= 1'b1;
                last_error      <= count_error;
                if (locked && (slipped || railed)) begin
                    counted   <= 1'b0;
                    paired    <= 1'b0;
                    error_sum <= '0;
                    loss      <= 1'b1;
                end else begin
                    counted   <= within_one;
                    paired    <= within_one && counted
                              && (count_error == 0 || count_error + last_error == 0);
                    error_sum <= locked ? error_sum_next : '0;
                end
            end else begin
                at_rails_window <= at_rails_window && at_rails;
            end
        end
    end

    assign lock = !locked && paired && live;

endmodule
