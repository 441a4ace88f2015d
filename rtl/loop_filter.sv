module loop_filter #(
    parameter int FRACTION    = 8,
    parameter int REFINE_GEAR = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [9:0] preset,
    input  logic       run,
    input  logic       acquire,
    input  logic       refine,
    input  logic       nudge,
    input  logic       both,
    input  logic       early,
    input  logic       early_fall,
    input  logic [3:0] ki_shift,
    input  logic [3:0] kp_shift,
    output logic [9:0] fine,
    output logic       coarse,
    output logic       converged,
    output logic       settled
);

    localparam int WIDTH = 10 + FRACTION;
    localparam logic [WIDTH+1:0] ONE = (WIDTH + 2)'(1) << FRACTION;
    localparam logic [WIDTH+1:0] FASTEST = ONE << 3;
    localparam logic [WIDTH-1:0] TOP = '1;
    localparam logic [FRACTION-1:0] HALF = FRACTION'(1) << (FRACTION - 1);

    logic        [WIDTH-1:0] integral;
    logic        [WIDTH-1:0] integral_next;
    logic        [9:0]       fine_next;
    logic        [4:0]       gear;
    logic        [4:0]       gear_final;
    logic                    early_last;
    logic                    agree;
    logic                    shift;
    logic                    fresh;
    logic [4:0]              gear_now;
    logic [1:0]              held;
    logic signed [WIDTH+1:0] integral_step;
    logic signed [WIDTH+1:0] proportional_step;
    logic signed [WIDTH+1:0] integral_sum;
    logic signed [WIDTH+1:0] output_sum;

    // gear
    // four cycles held between disagreeing decisions count as a change of
    // sign, but one alone does not, since a band or code change makes one or
    // two while the ring is still far off
    assign gear_final = 5'(ki_shift) + 5'd3;
    assign settled    = gear == gear_final;
    assign converged  = gear >= 5'd4 || settled;
    assign coarse     = gear < 5'd3 && !settled;

    // with both set disagreeing decisions cancel, so the loop centres the ring
    // between the two injection edges, where a new duty code needs no new
    // frequency
    assign agree = !both || early == early_fall;

    // the last decision before acquire belongs to the old code and is not compared
    assign shift    = run && !settled && (agree ? !fresh && early != early_last : &held);
    assign gear_now = shift ? gear + 1'b1 : gear;

    // a step is 2^-shift codes, and a shift above FRACTION gives zero
    always_comb begin
        integral_step     = agree ? $signed(FASTEST >> gear_now) : '0;
        proportional_step = agree ? $signed(ONE >> kp_shift) : '0;

        // early means the ring is fast, so fine goes down
        if (early) begin
            integral_step     = -integral_step;
            proportional_step = -proportional_step;
        end

        integral_sum = $signed({2'b00, integral}) + integral_step;
        if (integral_sum < 0)
            integral_next = '0;
        else if (integral_sum > $signed({2'b00, TOP}))
            integral_next = TOP;
        else
            integral_next = integral_sum[WIDTH-1:0];

        output_sum = $signed({2'b00, integral_next}) + proportional_step;
        if (output_sum < 0)
            fine_next = '0;
        else if (output_sum > $signed({2'b00, TOP}))
            fine_next = '1;
        else
            fine_next = output_sum[WIDTH-1:FRACTION];
    end

    // presets load at the middle of the code, so the first step either way
    // is half a code from a change of fine
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= {10'd512, HALF};
            fine     <= 10'd512;
        end else if (load) begin
            integral <= {preset, HALF};
            fine     <= preset;
        end else if (run) begin
            integral <= integral_next;
            fine     <= fine_next;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear       <= 5'd6;
            early_last <= 1'b0;
            held       <= '0;
            fresh      <= 1'b0;
        end else begin
            if (agree)
                early_last <= early;
            held  <= agree ? 2'd0 : held + 1'b1;
            fresh <= acquire || refine || (fresh && !agree);
            // nudge brings the step back to one code at most, and a refined
            // start, from a code already within the lock range, takes quarter steps
            if (acquire)
                gear <= '0;
            else if (refine)
                gear <= 5'(REFINE_GEAR);
            else if (nudge && gear > 5'd3)
                gear <= 5'd3;
            else if (load || gear > gear_final)
                gear <= gear_final;
            else
                gear <= gear_now;
        end
    end

endmodule
