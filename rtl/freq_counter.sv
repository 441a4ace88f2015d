module freq_counter #(
    parameter int WIDTH = 10
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    div8,
    input  logic                    div8_rst_n,
    input  logic                    run,
    input  logic                    short_window,
    input  logic [3:0]              n_div,
    output logic [WIDTH-1:0]        count,
    output logic signed [WIDTH:0]   count_error,
    output logic                    window_done
);

    logic [WIDTH-1:0] ring_binary;
    logic [WIDTH-1:0] ring_binary_next;
    logic [WIDTH-1:0] ring_gray;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] sampled;
    logic [WIDTH-1:0] previous;
    logic [WIDTH-1:0] difference;
    logic [5:0]       cycle;

    // div8 domain
    assign ring_binary_next = ring_binary + 1'b1;

    always_ff @(posedge div8 or negedge div8_rst_n) begin
        if (!div8_rst_n) begin
            ring_binary <= '0;
            ring_gray   <= '0;
        end else begin
            ring_binary <= ring_binary_next;
            ring_gray   <= ring_binary_next ^ (ring_binary_next >> 1);
        end
    end

    // clk_logic domain
    // the Gray bits need a max-skew constraint below one div8 period
    // at lock div8 holds a fixed phase to clk_logic, and that phase can fall in
    // the synchroniser's aperture, so windows may read 8N +/- 1 at random. lock
    // then takes more windows, while the error summed since lock telescopes and
    // stays within one count.
    sync2 #(.WIDTH(WIDTH)) gray_synchroniser (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (ring_gray),
        .q    (gray_sync)
    );

    always_comb begin
        sampled[WIDTH-1] = gray_sync[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            sampled[i] = sampled[i+1] ^ gray_sync[i];
    end

    assign difference = sampled - previous;

    // windows of 64 cycles, or 32 for the coarse counts, the first one starting with run
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle       <= '0;
            previous    <= '0;
            count       <= '0;
            count_error <= '0;
            window_done <= 1'b0;
        end else begin
            window_done <= 1'b0;
            if (!run) begin
                cycle    <= '0;
                previous <= sampled;
            end else begin
                cycle <= cycle + 1'b1;
                if (short_window && &cycle[4:0])
                    cycle <= '0;
                if (&cycle[4:0] && (cycle[5] || short_window)) begin
                    previous    <= sampled;
                    count       <= difference;
                    count_error <= $signed({1'b0, difference}) - $signed((WIDTH + 1)'({n_div, 3'b000}));
                    window_done <= 1'b1;
                end
            end
        end
    end

endmodule
