// moves a whole word between clock domains with a toggle handshake, so the
// destination never sees a mix of old and new bits
module bus_sync #(
    parameter int               WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic             send,
    input  logic [WIDTH-1:0] source_data,
    input  logic             destination_clk,
    input  logic             destination_rst_n,
    output logic [WIDTH-1:0] destination_data
);

    logic             request;
    logic             acknowledge;
    logic             request_sync;
    logic             acknowledge_sync;
    logic             pending;
    logic [WIDTH-1:0] held;

    // source side
    sync2 acknowledge_synchroniser (
        .clk  (source_clk),
        .rst_n(source_rst_n),
        .d    (acknowledge),
        .q    (acknowledge_sync)
    );

    // a transfer is started once after reset so both sides agree
    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            pending <= 1'b1;
            request <= 1'b0;
            held    <= RESET_VALUE;
        end else if (request == acknowledge_sync && (pending || send)) begin
            pending <= 1'b0;
            request <= ~request;
            held    <= source_data;
        end else if (send) begin
            pending <= 1'b1;
        end
    end

    // destination side
    sync2 request_synchroniser (
        .clk  (destination_clk),
        .rst_n(destination_rst_n),
        .d    (request),
        .q    (request_sync)
    );

    always_ff @(posedge destination_clk or negedge destination_rst_n) begin
        if (!destination_rst_n) begin
            acknowledge      <= 1'b0;
            destination_data <= RESET_VALUE;
        end else if (request_sync != acknowledge) begin
            acknowledge      <= request_sync;
            destination_data <= held;
        end
    end

endmodule
