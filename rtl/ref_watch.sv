// the reference comes in divided by four, because its levels of 20 ns divided
// by two were missed by the slowest ring (div8 near 28 MHz) and aliased into
// false losses. once the band is found the limit is N/2 + 6 div8 cycles. the
// band search runs the fastest band, whose div8 reaches 150 MHz at the fast
// corner (12 cycles a divided period at N = 8), so while searching the limit
// covers the prescaler's 1.5 GHz instead
module ref_watch #(
    parameter int RETURN_EDGES = 4,
    parameter int SEARCH_LIMIT = 20
) (
    input  logic       div8,
    input  logic       div8_rst_n,
    input  logic       reference_quarter,
    input  logic [3:0] n_div,
    input  logic       searching,
    output logic       ref_lost
);

    logic       quarter_sync;
    logic       quarter_last;
    logic [3:0] n_sync;
    logic       searching_sync;
    logic [4:0] cycles;
    logic [2:0] returned;
    logic [4:0] limit;
    logic       edge_seen;

    sync2 quarter_synchroniser (.clk(div8), .rst_n(div8_rst_n), .d(reference_quarter), .q(quarter_sync));

    // n_div changes only while the controller restarts
    sync2 #(.WIDTH(4)) n_synchroniser (.clk(div8), .rst_n(div8_rst_n), .d(n_div), .q(n_sync));

    sync2 searching_synchroniser (.clk(div8), .rst_n(div8_rst_n), .d(searching), .q(searching_sync));

    assign limit     = searching_sync ? 5'(SEARCH_LIMIT) : 5'(n_sync >> 1) + 5'd6;
    assign edge_seen = quarter_sync && !quarter_last;

    always_ff @(posedge div8 or negedge div8_rst_n) begin
        if (!div8_rst_n) begin
            quarter_last <= 1'b0;
            cycles    <= '0;
            returned  <= '0;
            ref_lost  <= 1'b0;
        end else begin
            quarter_last <= quarter_sync;
            if (edge_seen)
                cycles <= '0;
            else if (cycles != 5'h1f)
                cycles <= cycles + 1'b1;

            // the flag clears only after a few edges, so that clk_logic has
            // run long enough to drop injection and locked on its own
            if (!ref_lost) begin
                returned <= '0;
                if (cycles > limit)
                    ref_lost <= 1'b1;
            end else if (edge_seen) begin
                if (returned == 3'(RETURN_EDGES - 1))
                    ref_lost <= 1'b0;
                else
                    returned <= returned + 1'b1;
            end
        end
    end

endmodule
