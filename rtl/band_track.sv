// the window is wider than the largest band step, so the preload lands inside it.
// the step was measured to one neighbour only, and the other differs from it by
// the relative band step u, so steps are scaled by 1 - u or 1 + u
module band_track #(
    parameter logic [9:0] LOW      = 10'd102,
    parameter logic [9:0] HIGH     = 10'd921,
    parameter int         HOLD_OFF = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       load,
    input  logic [9:0] measured,
    input  logic       measured_faster,
    input  logic [9:0] ratio,
    input  logic [9:0] fine,
    input  logic [4:0] band,
    output logic       request,
    output logic [4:0] band_next,
    output logic [9:0] fine_next,
    output logic [9:0] step_faster,
    output logic [9:0] step_slower
);

    localparam int WAIT_WIDTH = $clog2(HOLD_OFF + 1);

    logic [WAIT_WIDTH-1:0] wait_cycles;
    logic                  ready;
    logic [9:0]            ratio_held;
    logic [9:0]            scaled_measured;
    logic [9:0]            scaled_faster;
    logic [9:0]            scaled_slower;

    function automatic logic [9:0] scale(input logic [9:0] step, input logic [9:0] fraction);
        logic [19:0] product = 20'(step) * 20'(fraction);
        return 10'(product >> 12);
    endfunction

    function automatic logic [9:0] add(input logic [9:0] a, input logic [9:0] b);
        return 11'(a) + 11'(b) > 11'd1023 ? 10'd1023 : a + b;
    endfunction

    assign scaled_measured = scale(measured, ratio);
    assign scaled_faster   = scale(step_faster, ratio_held);
    assign scaled_slower   = scale(step_slower, ratio_held);
    assign ready           = enable && !request && wait_cycles == WAIT_WIDTH'(HOLD_OFF);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_cycles <= '0;
            request     <= 1'b0;
            band_next   <= '0;
            fine_next   <= '0;
            step_faster <= '0;
            step_slower <= '0;
            ratio_held  <= '0;
        end else begin
            request <= 1'b0;
            if (!enable || request)
                wait_cycles <= '0;
            else if (!ready)
                wait_cycles <= wait_cycles + 1'b1;

            if (load) begin
                ratio_held  <= ratio;
                step_faster <= measured_faster ? measured : add(measured, scaled_measured);
                step_slower <= measured_faster ? measured - scaled_measured : measured;
            end else if (ready && fine > HIGH && band != 5'd0) begin
                // a lower band is faster, so fine comes down with it
                request     <= 1'b1;
                band_next   <= band - 1'b1;
                fine_next   <= step_faster > fine ? 10'd0 : fine - step_faster;
                step_slower <= step_faster;
                step_faster <= add(step_faster, scaled_faster);
            end else if (ready && fine < LOW && band != 5'd31) begin
                request     <= 1'b1;
                band_next   <= band + 1'b1;
                fine_next   <= add(fine, step_slower);
                step_faster <= step_slower;
                step_slower <= step_slower - scaled_slower;
            end
        end
    end

endmodule
