// the sequencer states BIAS_WAIT, OFFSET_CAL, BAND_SEARCH, FINE_SEARCH and
// DUTY_CAL have their encodings but are not entered yet. with preset_en set
// the controller goes from RESET straight to INJECT on the preset codes, and
// without it stays in RESET.
module ilpll_ctrl (
    input  logic        clk_logic,
    input  logic        div8,
    input  logic        early_rise,
    input  logic        early_fall,
    input  logic        rst_n,

    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic [4:0]  band,
    output logic [9:0]  fine,
    output logic [5:0]  trim_a,
    output logic [5:0]  trim_b,
    /* verilator lint_off SYMRSVDWORD */
    // the analog port name is kept, Verilator renames it in C++
    output logic        short,
    /* verilator lint_on SYMRSVDWORD */
    output logic        inj_en,
    output logic [5:0]  lengthen,
    output logic [5:0]  shorten,
    output logic        dac_startup,
    output logic        pd,

    output logic        locked,
    output logic        lost_lock,
    output logic        ref_lost,
    output logic        cal_fail,
    output logic        band_fail,
    output logic [2:0]  state
);

    localparam logic [2:0] RESET       = 3'd0;
    localparam logic [2:0] BIAS_WAIT   = 3'd1;
    localparam logic [2:0] OFFSET_CAL  = 3'd2;
    /* verilator lint_off UNUSEDPARAM */
    // reserved for the searches
    localparam logic [2:0] BAND_SEARCH = 3'd3;
    localparam logic [2:0] FINE_SEARCH = 3'd4;
    /* verilator lint_on UNUSEDPARAM */
    localparam logic [2:0] INJECT      = 3'd5;
    localparam logic [2:0] DUTY_CAL    = 3'd6;
    localparam logic [2:0] LOCKED      = 3'd7;

    localparam int CONFIG_WIDTH = 1 + 1 + 4 + 4 + 4 + 7 + 5 + 10 + 6 + 6;
    localparam int LIVE_WIDTH   = 7 + 5 + 10 + 6 + 6 + 10;

    logic logic_rst_n;
    logic div8_rst_n;
    logic pclk_rst_n;

    logic       reg_enable;
    logic       reg_preset_en;
    logic [3:0] reg_n_div;
    logic [3:0] reg_ki_shift;
    logic [3:0] reg_kp_shift;
    logic [6:0] reg_dcc;
    logic [4:0] reg_band;
    logic [9:0] reg_fine;
    logic [5:0] reg_trim_a;
    logic [5:0] reg_trim_b;
    logic       reg_written;

    logic       enable;
    logic       preset_en;
    logic [3:0] n_div;
    logic [3:0] ki_shift;
    logic [3:0] kp_shift;
    logic [6:0] dcc;
    logic [4:0] band_preset;
    logic [9:0] fine_preset;
    logic [5:0] trim_a_preset;
    logic [5:0] trim_b_preset;

    logic [6:0] dcc_live;
    logic [4:0] band_live;
    logic [9:0] fine_live;
    logic [5:0] trim_a_live;
    logic [5:0] trim_b_live;
    logic [9:0] count_live;
    logic [8:0] status_sync;

    logic [2:0] state_q;
    logic [3:0] n_active;
    logic       load;
    logic       tracking;
    logic       lock;
    logic       loss;
    logic       early_fall_negedge;
    logic       early_fall_q;

    logic [9:0]        window_count;
    logic signed [10:0] count_error;
    logic              window_done;

    // resets
    reset_sync logic_reset (.clk(clk_logic), .rst_n(rst_n), .rst_n_sync(logic_rst_n));
    reset_sync div8_reset (.clk(div8), .rst_n(rst_n), .rst_n_sync(div8_rst_n));
    reset_sync pclk_reset (.clk(pclk), .rst_n(presetn), .rst_n_sync(pclk_rst_n));

    // registers
    regs registers (
        .pclk         (pclk),
        .presetn      (pclk_rst_n),
        .psel         (psel),
        .penable      (penable),
        .pwrite       (pwrite),
        .paddr        (paddr),
        .pwdata       (pwdata),
        .prdata       (prdata),
        .pready       (pready),
        .pslverr      (pslverr),
        .enable       (reg_enable),
        .preset_en    (reg_preset_en),
        .n_div        (reg_n_div),
        .ki_shift     (reg_ki_shift),
        .kp_shift     (reg_kp_shift),
        .dcc_preset   (reg_dcc),
        .band_preset  (reg_band),
        .fine_preset  (reg_fine),
        .trim_a_preset(reg_trim_a),
        .trim_b_preset(reg_trim_b),
        .written      (reg_written),
        .dcc_live     (dcc_live),
        .band_live    (band_live),
        .fine_live    (fine_live),
        .trim_a_live  (trim_a_live),
        .trim_b_live  (trim_b_live),
        .count_live   (count_live),
        .status       (status_sync)
    );

    // configuration into clk_logic
    bus_sync #(
        .WIDTH      (CONFIG_WIDTH),
        .RESET_VALUE({1'b0, 1'b0, 4'd12, 4'd3, 4'd15, 7'd64, 5'd16, 10'd512, 6'd32, 6'd32})
    ) config_sync (
        .source_clk       (pclk),
        .source_rst_n     (pclk_rst_n),
        .send             (reg_written),
        .source_data      ({reg_enable, reg_preset_en, reg_n_div, reg_ki_shift, reg_kp_shift,
                            reg_dcc, reg_band, reg_fine, reg_trim_a, reg_trim_b}),
        .destination_clk  (clk_logic),
        .destination_rst_n(logic_rst_n),
        .destination_data ({enable, preset_en, n_div, ki_shift, kp_shift,
                            dcc, band_preset, fine_preset, trim_a_preset, trim_b_preset})
    );

    // live codes into pclk
    bus_sync #(
        .WIDTH      (LIVE_WIDTH),
        .RESET_VALUE({7'd64, 5'd16, 10'd512, 6'd32, 6'd32, 10'd0})
    ) live_sync (
        .source_clk       (clk_logic),
        .source_rst_n     (logic_rst_n),
        .send             (1'b1),
        .source_data      ({dcc, band, fine, trim_a, trim_b, window_count}),
        .destination_clk  (pclk),
        .destination_rst_n(pclk_rst_n),
        .destination_data ({dcc_live, band_live, fine_live, trim_a_live, trim_b_live, count_live})
    );

    // status into pclk
    // state changes one bit at a time between INJECT and LOCKED
    sync2 #(.WIDTH(9)) status_synchroniser (
        .clk  (pclk),
        .rst_n(pclk_rst_n),
        .d    ({early_fall_q, state_q, band_fail, cal_fail, ref_lost, lost_lock, locked}),
        .q    (status_sync)
    );

    // sampler B decides on the rising edge of clk_logic, so early_fall is
    // taken on the falling edge to avoid racing its own decision
    always_ff @(negedge clk_logic or negedge logic_rst_n) begin
        if (!logic_rst_n)
            early_fall_negedge <= 1'b0;
        else
            early_fall_negedge <= early_fall;
    end

    always_ff @(posedge clk_logic or negedge logic_rst_n) begin
        if (!logic_rst_n)
            early_fall_q <= 1'b0;
        else
            early_fall_q <= early_fall_negedge;
    end

    // sequencer
    assign load     = state_q == RESET && enable && preset_en;
    assign tracking = state_q == INJECT || state_q == LOCKED;

    always_ff @(posedge clk_logic or negedge logic_rst_n) begin
        if (!logic_rst_n) begin
            state_q  <= RESET;
            n_active <= 4'd12;
        end else begin
            case (state_q)
                RESET: begin
                    n_active <= n_div;
                    if (load)
                        state_q <= INJECT;
                end
                INJECT: begin
                    if (!enable || n_div != n_active)
                        state_q <= RESET;
                    else if (lock)
                        state_q <= LOCKED;
                end
                LOCKED: begin
                    if (!enable || n_div != n_active)
                        state_q <= RESET;
                    else if (loss)
                        state_q <= INJECT;
                end
                default: state_q <= RESET;
            endcase
        end
    end

    // codes
    always_ff @(posedge clk_logic or negedge logic_rst_n) begin
        if (!logic_rst_n) begin
            band   <= 5'd16;
            trim_a <= 6'd32;
            trim_b <= 6'd32;
        end else begin
            band   <= band_preset;
            trim_a <= trim_a_preset;
            trim_b <= trim_b_preset;
        end
    end

    // dcc code 64 is no correction
    always_ff @(posedge clk_logic or negedge logic_rst_n) begin
        if (!logic_rst_n) begin
            lengthen <= '0;
            shorten  <= '0;
        end else if (dcc > 7'd64) begin
            lengthen <= 6'(dcc - 7'd64);
            shorten  <= '0;
        end else begin
            lengthen <= '0;
            shorten  <= (dcc == 7'd0) ? 6'd63 : 6'(7'd64 - dcc);
        end
    end

    // early_rise is latched at the falling edge of clk_logic and holds for a
    // reference period, so it is taken without a synchroniser to keep the loop
    // delay at one cycle
    loop_filter filter (
        .clk     (clk_logic),
        .rst_n   (logic_rst_n),
        .load    (load),
        .preset  (fine_preset),
        .run     (tracking),
        .early   (early_rise),
        .ki_shift(ki_shift),
        .kp_shift(kp_shift),
        .fine    (fine)
    );

    freq_counter counter (
        .clk        (clk_logic),
        .rst_n      (logic_rst_n),
        .div8       (div8),
        .div8_rst_n (div8_rst_n),
        .run        (tracking),
        .n_div      (n_active),
        .count      (window_count),
        .count_error(count_error),
        .window_done(window_done)
    );

    lock_detect detector (
        .clk        (clk_logic),
        .rst_n      (logic_rst_n),
        .tracking   (tracking),
        .locked     (state_q == LOCKED),
        .early      (early_rise),
        .window_done(window_done),
        .count_error(count_error),
        .fine       (fine),
        .band       (band),
        .lock       (lock),
        .loss       (loss)
    );

    // outputs
    // analog controls come straight from flops so a state change cannot glitch them
    always_ff @(posedge clk_logic or negedge logic_rst_n) begin
        if (!logic_rst_n) begin
            inj_en      <= 1'b0;
            short       <= 1'b0;
            dac_startup <= 1'b0;
            pd          <= 1'b1;
            locked      <= 1'b0;
            lost_lock   <= 1'b0;
        end else begin
            inj_en      <= state_q == INJECT || state_q == DUTY_CAL || state_q == LOCKED;
            short       <= state_q == OFFSET_CAL;
            dac_startup <= state_q == BIAS_WAIT;
            pd          <= !enable;
            locked      <= state_q == LOCKED;
            if (state_q == RESET)
                lost_lock <= 1'b0;
            else if (loss)
                lost_lock <= 1'b1;
        end
    end

    assign state     = state_q;
    assign ref_lost  = 1'b0;
    assign cal_fail  = 1'b0;
    assign band_fail = 1'b0;

endmodule
