// a decision counts only where the two edges' samplers disagree, since there
// the falling one has the sign of the duty error whatever the ring's frequency,
// and only while the loop steps by a code or less (ready), since an acquiring
// ring can slip through a disagreement.
// the search moves by at most MAX_STEP codes a decision and halves its step at
// each change of direction. a trial 32 codes off (over 300 ps) makes the two
// edges pull the ring apart, so it slips and its decisions mean nothing.
// a step back waits REVERSAL periods, because the best setting usually lies
// between two codes and the code would otherwise swing between them inside the
// jitter band
module duty_cal #(
    parameter int DECISIONS = 8,
    parameter int COARSE    = 4,
    parameter int MAX_STEP  = 8,
    parameter int ATTEMPTS  = 16,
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
    logic                   evidence;
    logic [3:0]             step;
    logic                   last_lower;
    logic                   turned;
    logic [4:0]             attempts;
    logic [3:0]             move;
    logic [6:0]             room;
    logic [6:0]             moved_code;
    logic [7:0]             period;
    logic [8:0]             period_votes;
    logic [8:0]             period_votes_final;
    logic                   ask_down;
    logic                   ask_up;
    logic                   last_down;
    logic                   moved;
    logic [5:0]             reversals;
    logic                   reverse;

    assign counting           = cycle >= CYCLE_WIDTH'(SETTLE) && balanced && ready;
    assign votes_final        = votes + VOTE_WIDTH'(counting && early);
    assign taken_final        = taken + VOTE_WIDTH'(counting);
    // steps of 4 codes or more leave errors that a few decisions settle
    assign decide             = taken_final == VOTE_WIDTH'(step >= 4'd4 ? COARSE : DECISIONS)
                             || cycle == CYCLE_WIDTH'(TIMEOUT);
    assign lower              = {votes_final, 1'b0} > {1'b0, taken_final};
    // no disagreement within the timeout means no error to correct
    assign evidence           = taken_final != '0;
    assign turned             = !evidence || (attempts != '0 && lower != last_lower);
    assign move               = turned ? step >> 1 : step;
    assign room               = lower ? dcc : 7'd127 - dcc;
    assign moved_code         = lower ? dcc - (room < 7'(move) ? room : 7'(move))
                                      : dcc + (room < 7'(move) ? room : 7'(move));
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
            step         <= 4'(MAX_STEP);
            last_lower   <= 1'b0;
            attempts     <= '0;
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
                dcc        <= 7'd64;
                cycle      <= '0;
                votes      <= '0;
                taken      <= '0;
                step       <= 4'(MAX_STEP);
                attempts   <= '0;
                busy       <= 1'b1;
            end else if (busy && ready) begin
                cycle <= cycle + 1'b1;
                votes <= votes_final;
                taken <= taken_final;
                if (decide) begin
                    cycle      <= '0;
                    votes      <= '0;
                    taken      <= '0;
                    attempts   <= attempts + 1'b1;
                    if (evidence)
                        last_lower <= lower;
                    if ((turned && step == 4'd1) || attempts == 5'(ATTEMPTS - 1)) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        if (turned)
                            step <= step >> 1;
                        if (evidence) begin
                            dcc     <= moved_code;
                            stepped <= 1'b1;
                        end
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
