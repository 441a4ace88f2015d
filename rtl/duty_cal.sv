// a decision counts only where the two edges' samplers disagree, since there
// the falling one has the sign of the duty error whatever the ring's frequency,
// and only while the loop steps by a code or less (ready), since an acquiring
// ring can slip through a disagreement.
// a step back waits REVERSAL periods, because the best setting usually lies
// between two codes and the code would otherwise swing between them inside the
// jitter band
module duty_cal #(
    parameter int DECISIONS = 8,
    parameter int COARSE    = 4,
    parameter int SETTLE    = 3,
    parameter int TIMEOUT   = 32,
    parameter int REVERSAL  = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       load,
    input  logic [6:0] preset,
    input  logic       track,
    input  logic       early,
    input  logic       balanced,
    input  logic       ready,
    output logic [6:0] dcc,
    output logic       busy,
    output logic       stepped,
    output logic       done
);

    localparam int CYCLE_WIDTH = $clog2(TIMEOUT + 1);
    localparam int VOTE_WIDTH  = $clog2(DECISIONS + 1);

    logic [CYCLE_WIDTH-1:0] cycle;
    logic [VOTE_WIDTH-1:0]  votes;
    logic [VOTE_WIDTH-1:0]  votes_final;
    logic [VOTE_WIDTH-1:0]  taken;
    logic [VOTE_WIDTH-1:0]  taken_final;
    logic                   counting;
    logic                   decide;
    logic                   lower;
    logic [2:0]             bit_index;
    logic [6:0]             trial;
    logic [6:0]             resolved;
    logic [7:0]             period;
    logic [8:0]             period_votes;
    logic [8:0]             period_votes_final;
    logic                   ask_down;
    logic                   ask_up;
    logic                   last_down;
    logic                   moved;
    logic [5:0]             reversals;
    logic                   reverse;

    assign trial              = 7'd1 << bit_index;
    assign counting           = cycle >= CYCLE_WIDTH'(SETTLE) && balanced && ready;
    assign votes_final        = votes + VOTE_WIDTH'(counting && early);
    assign taken_final        = taken + VOTE_WIDTH'(counting);
    // the upper bits try errors of 8 codes or more, which a few decisions settle
    assign decide             = taken_final == VOTE_WIDTH'(bit_index >= 3'd3 ? COARSE : DECISIONS)
                             || cycle == CYCLE_WIDTH'(TIMEOUT);
    assign lower              = {votes_final, 1'b0} > {1'b0, taken_final};
    assign resolved           = lower ? dcc & ~trial : dcc;
    assign period_votes_final = period_votes + 9'(early);
    assign ask_down           = period_votes_final >= 9'd192 && dcc != 7'd0;
    assign ask_up             = period_votes_final <= 9'd64 && dcc != 7'd127;
    assign reverse            = moved && (ask_down ? !last_down : last_down);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dcc          <= 7'd64;
            cycle        <= '0;
            votes        <= '0;
            taken        <= '0;
            bit_index    <= 3'd6;
            busy         <= 1'b0;
            stepped      <= 1'b0;
            done         <= 1'b0;
            period       <= '0;
            period_votes <= '0;
            last_down    <= 1'b0;
            moved        <= 1'b0;
            reversals    <= '0;
        end else begin
            done    <= 1'b0;
            stepped <= 1'b0;
            if (load) begin
                dcc  <= preset;
                busy <= 1'b0;
            end else if (start) begin
                dcc       <= 7'd64;
                cycle     <= '0;
                votes     <= '0;
                taken     <= '0;
                bit_index <= 3'd6;
                busy      <= 1'b1;
            end else if (busy && ready) begin
                cycle <= cycle + 1'b1;
                votes <= votes_final;
                taken <= taken_final;
                if (decide) begin
                    cycle   <= '0;
                    votes   <= '0;
                    taken   <= '0;
                    stepped <= 1'b1;
                    if (bit_index == 3'd0) begin
                        dcc     <= resolved;
                        busy    <= 1'b0;
                        stepped <= 1'b0;
                        done    <= 1'b1;
                    end else begin
                        dcc       <= resolved | (trial >> 1);
                        bit_index <= bit_index - 1'b1;
                    end
                end
            end

            // background tracking
            if (!track || busy || start || load) begin
                period       <= '0;
                period_votes <= '0;
                moved        <= 1'b0;
                reversals    <= '0;
            end else begin
                period       <= period + 1'b1;
                period_votes <= period_votes_final;
                if (&period) begin
                    period_votes <= '0;
                    if (!(ask_down || ask_up)) begin
                        reversals <= '0;
                    end else if (reverse && reversals != 6'(REVERSAL - 1)) begin
                        reversals <= reversals + 1'b1;
                    end else begin
                        dcc       <= ask_down ? dcc - 1'b1 : dcc + 1'b1;
                        last_down <= ask_down;
                        moved     <= 1'b1;
                        reversals <= '0;
                    end
                end
            end
        end
    end

endmodule
