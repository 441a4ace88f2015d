// d_cosim with Verilator takes plain vectors, and vlnggen orders the ports
// of the top module, so every pin goes through one input and one output
module ilpll_cosim (
    input  logic [52:0] from_spice,
    output logic [54:0] to_spice
);

    localparam int WRITES = 7;

    logic       clk_logic;
    logic       pclk;
    logic       handed_over;
    logic       rst_n;
    logic       preset_en;
    logic       preset_falling;
    logic [3:0] n_div;

    logic        psel;
    logic        penable;
    logic [7:0]  paddr;
    logic [31:0] pwdata;
    /* verilator lint_off UNUSEDSIGNAL */
    // the bench only writes
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    /* verilator lint_on UNUSEDSIGNAL */

    logic [1:0]  settle;
    logic [2:0]  write_index;
    logic [7:0]  write_address [WRITES];
    logic [31:0] write_data [WRITES];

    logic [4:0] band;
    logic [9:0] fine;
    logic [5:0] trim_a;
    logic [5:0] trim_b;
    logic [5:0] trim_c;
    logic       short_out;
    logic       inj_en;
    logic [5:0] lengthen;
    logic [5:0] shorten;
    logic       dac_startup;
    logic       pd;
    logic       locked;
    logic       lost_lock;
    /* verilator lint_off UNUSEDSIGNAL */
    // not on the output vector yet
    logic       ref_lost;
    logic       cal_fail;
    logic       band_fail;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [3:0] state;

    assign clk_logic = from_spice[0];
    assign pclk      = from_spice[44];
    assign rst_n     = from_spice[4];
    assign preset_en = from_spice[5];
    assign n_div     = from_spice[43:40];
    assign preset_falling = from_spice[52];

    // presets, with enable written last
    assign write_address[0] = 8'h04;
    assign write_data[0]    = {25'd0, from_spice[39:33]};
    assign write_address[1] = 8'h08;
    assign write_data[1]    = {27'd0, from_spice[10:6]};
    assign write_address[2] = 8'h0c;
    assign write_data[2]    = {22'd0, from_spice[20:11]};
    assign write_address[3] = 8'h10;
    assign write_data[3]    = {26'd0, from_spice[26:21]};
    assign write_address[4] = 8'h14;
    assign write_data[4]    = {26'd0, from_spice[32:27]};
    assign write_address[5] = 8'h20;
    assign write_data[5]    = {26'd0, from_spice[51:46]};
    // the register default gains, no proportional path
    assign write_address[6] = 8'h00;
    assign write_data[6]    = {11'd0, preset_falling, 4'b0000, 4'd15, 4'd3, n_div, 2'b00, preset_en, 1'b1};

    // APB writes after reset, on the bench's own pclk
    // the writes wait for the controller's own reset synchronisers to release
    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            settle      <= '0;
            write_index <= '0;
            psel        <= 1'b0;
            penable     <= 1'b0;
        end else if (settle != 2'd3) begin
            settle <= settle + 1'b1;
        end else if (!psel) begin
            if (write_index < 3'(WRITES))
                psel <= 1'b1;
        end else if (!penable) begin
            penable <= 1'b1;
        end else begin
            psel        <= write_index < 3'(WRITES - 1);
            penable     <= 1'b0;
            write_index <= write_index + 1'b1;
        end
    end

    assign paddr  = write_index < 3'(WRITES) ? write_address[write_index] : 8'h00;
    assign pwdata = write_index < 3'(WRITES) ? write_data[write_index] : 32'd0;

    ilpll_ctrl controller (
        .clk_logic  (clk_logic),
        .div8       (from_spice[1]),
        .early_rise (from_spice[2]),
        .early_fall (from_spice[3]),
        .early_cross(from_spice[45]),
        .rst_n      (rst_n),
        .pclk       (pclk),
        .presetn    (rst_n),
        .psel       (psel),
        .penable    (penable),
        .pwrite     (1'b1),
        .paddr      (paddr),
        .pwdata     (pwdata),
        .prdata     (prdata),
        .pready     (pready),
        .pslverr    (pslverr),
        .band       (band),
        .fine       (fine),
        .trim_a     (trim_a),
        .trim_b     (trim_b),
        .trim_c     (trim_c),
        .short      (short_out),
        .inj_en     (inj_en),
        .lengthen   (lengthen),
        .shorten    (shorten),
        .dac_startup(dac_startup),
        .pd         (pd),
        .locked     (locked),
        .lost_lock  (lost_lock),
        .ref_lost   (ref_lost),
        .cal_fail   (cal_fail),
        .band_fail  (band_fail),
        .state      (state)
    );

    // the analog side sees the preset codes from time zero, as a chip whose
    // registers were loaded before the run would, until the controller has
    // loaded the same codes and entered INJECT
    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n)
            handed_over <= 1'b0;
        else if (state == 4'd5)
            handed_over <= 1'b1;
    end

    logic [6:0] preset_dcc;
    assign preset_dcc = from_spice[39:33];

    always_comb begin
        if (handed_over)
            to_spice = {trim_c, state, lost_lock, locked, pd, dac_startup, shorten, lengthen,
                        inj_en, short_out, trim_b, trim_a, fine, band};
        else
            to_spice = {from_spice[51:46], state, lost_lock, locked, 1'b0, 1'b0,
                        preset_dcc == 7'd0 ? 6'd63 : preset_dcc < 7'd64 ? 6'(7'd64 - preset_dcc) : 6'd0,
                        preset_dcc > 7'd64 ? 6'(preset_dcc - 7'd64) : 6'd0,
                        preset_en, 1'b0, from_spice[32:27], from_spice[26:21],
                        from_spice[20:11], from_spice[10:6]};
    end

endmodule
