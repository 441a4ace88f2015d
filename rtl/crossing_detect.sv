// at the falling crossing of p1 - n1 samplers A and B read the opposite sign.
// sampler C reads 1 at the rising crossing, since p2 - n2 leads p1 - n1 by a
// third of a cycle, but it is trusted only after injection has held the ring
// for HOLD cycles, because a free-running ring turns by up to 22 degrees a
// reference cycle
module crossing_detect #(
    parameter int HOLD      = 8,
    parameter int DECISIONS = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic preset,
    input  logic preset_falling,
    input  logic clear,
    input  logic early_rise,
    input  logic early_fall,
    input  logic early_cross,
    output logic done,
    output logic falling,
    output logic rise_early,
    output logic fall_early
);

    localparam int CYCLE_WIDTH = $clog2(HOLD + DECISIONS + 1);
    localparam int VOTE_WIDTH  = $clog2(DECISIONS + 1);

    logic [CYCLE_WIDTH-1:0] cycle;
    logic [VOTE_WIDTH-1:0]  votes;
    logic                   voting;
    logic                   holding;
    logic                   live;
    logic                   falling_now;

    assign falling_now = live ? !early_cross : falling;
    assign rise_early  = early_rise ^ falling_now;

    // early_fall comes from the falling edge after the rising edge that C last sampled
    assign fall_early  = early_fall ^ falling;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle   <= '0;
            votes   <= '0;
            voting  <= 1'b0;
            holding <= 1'b0;
            live    <= 1'b0;
            done    <= 1'b0;
            falling <= 1'b0;
        end else begin
            done <= 1'b0;
            if (clear) begin
                cycle   <= '0;
                voting  <= 1'b0;
                holding <= 1'b0;
                live    <= 1'b0;
            end else if (start) begin
                cycle   <= '0;
                votes   <= '0;
                voting  <= 1'b1;
                holding <= 1'b0;
                live    <= 1'b0;
            end else if (preset) begin
                cycle   <= '0;
                voting  <= 1'b0;
                holding <= 1'b1;
                live    <= 1'b0;
                falling <= preset_falling;
            end else if (voting) begin
                cycle <= cycle + 1'b1;
                if (cycle >= CYCLE_WIDTH'(HOLD))
                    votes <= votes + VOTE_WIDTH'(early_cross);
                if (cycle == CYCLE_WIDTH'(HOLD + DECISIONS - 1)) begin
                    falling <= votes + VOTE_WIDTH'(early_cross) < VOTE_WIDTH'(DECISIONS / 2);
                    voting  <= 1'b0;
                    live    <= 1'b1;
                    done    <= 1'b1;
                end
            end else if (holding) begin
                cycle <= cycle + 1'b1;
                if (cycle == CYCLE_WIDTH'(HOLD - 1)) begin
                    holding <= 1'b0;
                    live    <= 1'b1;
                end
            end else if (live) begin
                falling <= !early_cross;
            end
        end
    end

endmodule
