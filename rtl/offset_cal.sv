// a higher trim code makes early more likely, so a majority of early decisions
// clears the bit under trial
module offset_cal #(
    parameter int DECISIONS = 16,
    parameter int SETTLE    = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       early_a,
    input  logic       early_b,
    input  logic       early_c,
    output logic [5:0] trim_a,
    output logic [5:0] trim_b,
    output logic [5:0] trim_c,
    output logic       busy,
    output logic       done,
    output logic       fail
);

    localparam int CYCLE_WIDTH = $clog2(SETTLE + DECISIONS + 1);
    localparam int VOTE_WIDTH  = $clog2(DECISIONS + 1);
    localparam logic [VOTE_WIDTH-1:0] HALF = VOTE_WIDTH'(DECISIONS / 2);

    logic [CYCLE_WIDTH-1:0] cycle;
    logic [2:0]             bit_index;
    logic                   end_check;
    logic [VOTE_WIDTH-1:0]  votes_a;
    logic [VOTE_WIDTH-1:0]  votes_b;
    logic [VOTE_WIDTH-1:0]  votes_c;
    logic                   last_decision;
    logic [5:0]             trial;

    assign last_decision = cycle == CYCLE_WIDTH'(SETTLE + DECISIONS - 1);
    assign trial         = 6'd1 << bit_index;

    function automatic logic [5:0] resolve(input logic [5:0] code, input logic [5:0] bit_mask,
                                           input logic [VOTE_WIDTH-1:0] votes);
        return votes > HALF ? code & ~bit_mask : code;
    endfunction

    // an end code that still votes the same way cannot trim its sampler
    function automatic logic stuck(input logic [5:0] code, input logic [VOTE_WIDTH-1:0] votes);
        return (code == 6'd0 && votes > HALF) || (code == 6'd63 && votes < HALF);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_a    <= 6'd32;
            trim_b    <= 6'd32;
            trim_c    <= 6'd32;
            cycle     <= '0;
            bit_index <= 3'd5;
            end_check <= 1'b0;
            votes_a   <= '0;
            votes_b   <= '0;
            votes_c   <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                trim_a    <= 6'd32;
                trim_b    <= 6'd32;
                trim_c    <= 6'd32;
                cycle     <= '0;
                bit_index <= 3'd5;
                end_check <= 1'b0;
                votes_a   <= '0;
                votes_b   <= '0;
                votes_c   <= '0;
                busy      <= 1'b1;
                fail      <= 1'b0;
            end else if (busy) begin
                // the first decisions after a code change may still use the old code
                if (cycle >= CYCLE_WIDTH'(SETTLE)) begin
                    votes_a <= votes_a + VOTE_WIDTH'(early_a);
                    votes_b <= votes_b + VOTE_WIDTH'(early_b);
                    votes_c <= votes_c + VOTE_WIDTH'(early_c);
                end
                cycle <= cycle + 1'b1;

                if (last_decision) begin
                    cycle   <= '0;
                    votes_a <= '0;
                    votes_b <= '0;
                    votes_c <= '0;
                    if (end_check) begin
                        fail <= stuck(trim_a, votes_a + VOTE_WIDTH'(early_a))
                             || stuck(trim_b, votes_b + VOTE_WIDTH'(early_b))
                             || stuck(trim_c, votes_c + VOTE_WIDTH'(early_c));
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        trim_a <= resolve(trim_a, trial, votes_a + VOTE_WIDTH'(early_a));
                        trim_b <= resolve(trim_b, trial, votes_b + VOTE_WIDTH'(early_b));
                        trim_c <= resolve(trim_c, trial, votes_c + VOTE_WIDTH'(early_c));
                        if (bit_index == 3'd0) begin
                            end_check <= 1'b1;
                        end else begin
                            bit_index <= bit_index - 1'b1;
                            trim_a    <= resolve(trim_a, trial, votes_a + VOTE_WIDTH'(early_a))
                                       | (trial >> 1);
                            trim_b    <= resolve(trim_b, trial, votes_b + VOTE_WIDTH'(early_b))
                                       | (trial >> 1);
                            trim_c    <= resolve(trim_c, trial, votes_c + VOTE_WIDTH'(early_c))
                                       | (trial >> 1);
                        end
                    end
                end
            end
        end
    end

endmodule
