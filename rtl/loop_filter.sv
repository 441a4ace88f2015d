module loop_filter #(
    parameter int FRACTION = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [9:0] preset,
    input  logic       run,
    input  logic       early,
    input  logic [3:0] ki_shift,
    input  logic [3:0] kp_shift,
    output logic [9:0] fine
);

    localparam int WIDTH = 10 + FRACTION;
    localparam logic [WIDTH+1:0] ONE = (WIDTH + 2)'(1) << FRACTION;
    localparam logic [WIDTH-1:0] TOP = '1;
    localparam logic [FRACTION-1:0] HALF = FRACTION'(1) << (FRACTION - 1);

    logic        [WIDTH-1:0] integral;
    logic        [WIDTH-1:0] integral_next;
    logic        [9:0]       fine_next;
    logic signed [WIDTH+1:0] integral_step;
    logic signed [WIDTH+1:0] proportional_step;
    logic signed [WIDTH+1:0] integral_sum;
    logic signed [WIDTH+1:0] output_sum;

    // a step is 2^-shift codes, and a shift above FRACTION gives zero
    always_comb begin
        integral_step     = $signed(ONE >> ki_shift);
        proportional_step = $signed(ONE >> kp_shift);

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

endmodule
