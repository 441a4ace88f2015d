module ilpll_ctrl (
    input  logic        clk_logic,
    input  logic        div8,
    input  logic        early_rise,
    input  logic        early_fall,
    input  logic        early_cross,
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
    output logic [5:0]  trim_c,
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
    output logic [3:0]  state
);

    localparam logic [3:0] BIAS_WAIT  = 4'd1;
    localparam logic [3:0] OFFSET_CAL = 4'd2;
    localparam logic [3:0] BAND_SEARCH = 4'd3;
    localparam logic [3:0] LOCKED     = 4'd7;
    localparam logic [3:0] BAND_STEP  = 4'd9;

    localparam int CONFIG_WIDTH = 1 + 1 + 4 + 4 + 4 + 4 + 1 + 7 + 5 + 10 + 6 + 6 + 6 + 10;
    localparam int LIVE_WIDTH   = 7 + 5 + 10 + 6 + 6 + 6 + 20 + 10 + 12;

    logic logic_rst_n;
    logic div8_rst_n;
    logic pclk_rst_n;

    // registers in pclk
    logic       reg_enable;
    logic       reg_preset_en;
    logic [3:0] reg_n_div;
    logic [3:0] reg_ki_shift;
    logic [3:0] reg_kp_shift;
    logic       reg_trim_override;
    logic       reg_dcc_override;
    logic       reg_band_override;
    logic       reg_fine_override;
    logic       reg_preset_falling;
    logic [6:0] reg_dcc;
    logic [4:0] reg_band;
    logic [9:0] reg_fine;
    logic [5:0] reg_trim_a;
    logic [5:0] reg_trim_b;
    logic [5:0] reg_trim_c;
    logic [9:0] reg_band_step;
    logic       reg_written;

    // the same in clk_logic
    logic       enable;
    logic       preset_en;
    logic [3:0] n_div;
    logic [3:0] ki_shift;
    logic [3:0] kp_shift;
    logic       trim_override;
    logic       dcc_override;
    logic       band_override;
    logic       fine_override;
    logic       preset_falling;
    logic [6:0] dcc_preset;
    logic [4:0] band_preset;
    logic [9:0] fine_preset;
    logic [5:0] trim_a_preset;
    logic [5:0] trim_b_preset;
    logic [5:0] trim_c_preset;
    logic [9:0] band_step_preset;

    // readback in pclk
    logic [6:0]  dcc_live;
    logic [4:0]  band_live;
    logic [9:0]  fine_live;
    logic [5:0]  trim_a_live;
    logic [5:0]  trim_b_live;
    logic [5:0]  trim_c_live;
    logic [19:0] band_step_live;
    logic [9:0]  count_live;
    logic [11:0] status_live;
    logic [1:0]  ref_lost_pclk;
    logic [12:0] status;

    logic        early_fall_negedge;
    logic        early_fall_q;
    logic [1:0]  reference_divided;
    logic        ref_lost_logic;
    logic        inj_en_q;
    logic        locked_q;

    logic [3:0]  state_q;
    logic [3:0]  n_active;
    logic [9:0]  target;
    logic        offset_start;
    logic        band_start;
    logic        fine_start;
    logic        cross_start;
    logic        cross_preset;
    logic        cross_clear;
    logic        duty_start;
    logic        duty_load;
    logic        duty_track;
    logic        loop_load;
    logic [9:0]  loop_preset;
    logic        loop_run;
    logic        loop_acquire;
    logic        loop_refine;
    logic        loop_both;
    logic        tracking;
    logic        track_enable;
    logic        step_load;
    logic [9:0]  step_measured;
    logic        step_measured_faster;
    logic [9:0]  step_faster;
    logic [9:0]  step_slower;
    logic [9:0]  ratio;
    logic        band_step_valid;

    logic [5:0]  trim_a_cal;
    logic [5:0]  trim_b_cal;
    logic [5:0]  trim_c_cal;
    logic        offset_done;
    logic        offset_fail;
    /* verilator lint_off UNUSEDSIGNAL */
    // busy flags are for debug
    logic        offset_busy;
    logic        band_busy;
    logic        fine_busy;
    logic        duty_busy;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        band_measuring;
    logic        band_coarse;
    logic [4:0]  search_band;
    logic        band_done;
    logic        search_fail;
    logic [9:0]  count_selected;
    logic [9:0]  count_other;
    logic        other_valid;
    logic [9:0]  band_delta;
    logic        fine_measuring;
    logic        fine_injecting;
    logic [9:0]  search_fine;
    logic        fine_done;
    logic [9:0]  step_estimate;
    logic        cross_done;
    logic        falling;
    logic        rise_early;
    logic        fall_early;
    /* verilator lint_off UNUSEDSIGNAL */
    // the sequencer moves on once the loop has converged to half a code
    logic        settled;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        converged;
    logic        coarse;
    logic [6:0]  dcc;
    logic        duty_done;
    logic        duty_stepped;
    logic        live;
    logic        lock;
    logic        loss;
    logic        track_request;
    logic [4:0]  track_band;
    logic [9:0]  track_fine;

    logic [9:0]         window_count;
    logic signed [10:0] count_error;
    logic               window_done;

    // resets
    reset_sync logic_reset (.clk(clk_logic), .rst_n(rst_n), .rst_n_sync(logic_rst_n));
    reset_sync div8_reset (.clk(div8), .rst_n(rst_n), .rst_n_sync(div8_rst_n));
    reset_sync pclk_reset (.clk(pclk), .rst_n(presetn), .rst_n_sync(pclk_rst_n));

    // registers
    regs registers (
        .pclk            (pclk),
        .presetn         (pclk_rst_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .enable          (reg_enable),
        .preset_en       (reg_preset_en),
        .n_div           (reg_n_div),
        .ki_shift        (reg_ki_shift),
        .kp_shift        (reg_kp_shift),
        .trim_override   (reg_trim_override),
        .dcc_override    (reg_dcc_override),
        .band_override   (reg_band_override),
        .fine_override   (reg_fine_override),
        .preset_falling  (reg_preset_falling),
        .dcc_preset      (reg_dcc),
        .band_preset     (reg_band),
        .fine_preset     (reg_fine),
        .trim_a_preset   (reg_trim_a),
        .trim_b_preset   (reg_trim_b),
        .trim_c_preset   (reg_trim_c),
        .band_step_preset(reg_band_step),
        .written         (reg_written),
        .dcc_live        (dcc_live),
        .band_live       (band_live),
        .fine_live       (fine_live),
        .trim_a_live     (trim_a_live),
        .trim_b_live     (trim_b_live),
        .trim_c_live     (trim_c_live),
        .band_step_live  (band_step_live),
        .count_live      (count_live),
        .status          (status)
    );

    // configuration into clk_logic
    bus_sync #(
        .WIDTH      (CONFIG_WIDTH),
        .RESET_VALUE({1'b0, 1'b0, 4'd12, 4'd3, 4'd15, 4'b0000, 1'b0, 7'd64, 5'd16, 10'd512,
                      6'd32, 6'd32, 6'd32, 10'd0})
    ) config_sync (
        .source_clk       (pclk),
        .source_rst_n     (pclk_rst_n),
        .send             (reg_written),
        .source_data      ({reg_enable, reg_preset_en, reg_n_div, reg_ki_shift, reg_kp_shift,
                            reg_trim_override, reg_dcc_override, reg_band_override, reg_fine_override,
                            reg_preset_falling, reg_dcc, reg_band, reg_fine, reg_trim_a, reg_trim_b,
                            reg_trim_c, reg_band_step}),
        .destination_clk  (clk_logic),
        .destination_rst_n(logic_rst_n),
        .destination_data ({enable, preset_en, n_div, ki_shift, kp_shift,
                            trim_override, dcc_override, band_override, fine_override,
                            preset_falling, dcc_preset, band_preset, fine_preset, trim_a_preset,
                            trim_b_preset, trim_c_preset, band_step_preset})
    );

    // codes and status into pclk
    bus_sync #(
        .WIDTH      (LIVE_WIDTH),
        .RESET_VALUE({7'd64, 5'd16, 10'd512, 6'd32, 6'd32, 6'd32, 20'd0, 10'd0, 12'd0})
    ) live_sync (
        .source_clk       (clk_logic),
        .source_rst_n     (logic_rst_n),
        .send             (1'b1),
        .source_data      ({dcc, band, fine, trim_a, trim_b, trim_c, step_slower, step_faster, window_count,
                            live, band_step_valid, falling, early_fall_q, state_q, band_fail, cal_fail,
                            lost_lock, locked_q}),
        .destination_clk  (pclk),
        .destination_rst_n(pclk_rst_n),
        .destination_data ({dcc_live, band_live, fine_live, trim_a_live, trim_b_live, trim_c_live,
                            band_step_live, count_live, status_live})
    );

    // ref_lost comes from div8, so it reads in pclk with clk_logic stopped
    sync2 #(.WIDTH(2)) ref_lost_synchroniser (
        .clk  (pclk),
        .rst_n(pclk_rst_n),
        .d    ({ref_lost, ref_lost}),
        .q    (ref_lost_pclk)
    );

    assign status = {status_live[11:2], ref_lost_pclk[0], status_live[1], status_live[0] && !ref_lost_pclk[1]};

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

    // reference watch
    always_ff @(posedge clk_logic or negedge logic_rst_n) begin
        if (!logic_rst_n)
            reference_divided <= '0;
        else
            reference_divided <= reference_divided + 1'b1;
    end

    ref_watch watch (
        .div8          (div8),
        .div8_rst_n    (div8_rst_n),
        .reference_quarter(reference_divided[1]),
        .n_div         (n_active),
        .searching     (state_q == OFFSET_CAL || state_q == BAND_SEARCH),
        .ref_lost      (ref_lost)
    );

    sync2 ref_lost_logic_synchroniser (.clk(clk_logic), .rst_n(logic_rst_n), .d(ref_lost), .q(ref_lost_logic));

    // sequencer
    sequencer control (
        .clk             (clk_logic),
        .rst_n           (logic_rst_n),
        .enable          (enable),
        .preset_en       (preset_en),
        .n_div           (n_div),
        .trim_override   (trim_override),
        .dcc_override    (dcc_override),
        .band_override   (band_override),
        .fine_override   (fine_override),
        .band_preset     (band_preset),
        .fine_preset     (fine_preset),
        .band_step_preset(band_step_preset),
        .ref_lost        (ref_lost_logic),
        .offset_done     (offset_done),
        .band_done       (band_done),
        .band_fail       (search_fail),
        .search_band     (search_band),
        .other_valid     (other_valid),
        .fine_done       (fine_done),
        .search_fine     (search_fine),
        .step_estimate   (step_estimate),
        .cross_done      (cross_done),
        .converged       (converged),
        .lock            (lock),
        .loss            (loss),
        .duty_done       (duty_done),
        .track_request   (track_request),
        .track_band      (track_band),
        .track_fine      (track_fine),
        .fine            (fine),
        .state           (state_q),
        .n_active        (n_active),
        .offset_start    (offset_start),
        .band_start      (band_start),
        .fine_start      (fine_start),
        .cross_start     (cross_start),
        .cross_preset    (cross_preset),
        .cross_clear     (cross_clear),
        .duty_start      (duty_start),
        .duty_load       (duty_load),
        .duty_track      (duty_track),
        .band            (band),
        .loop_load       (loop_load),
        .loop_preset     (loop_preset),
        .loop_run        (loop_run),
        .loop_acquire    (loop_acquire),
        .loop_refine     (loop_refine),
        .loop_both       (loop_both),
        .tracking        (tracking),
        .track_enable    (track_enable),
        .step_load       (step_load),
        .step_measured   (step_measured),
        .step_measured_faster(step_measured_faster),
        .band_step_valid (band_step_valid),
        .lost_lock       (lost_lock)
    );

    assign target = {3'b000, n_active, 3'b000};

    // offset calibration
    offset_cal offset (
        .clk    (clk_logic),
        .rst_n  (logic_rst_n),
        .start  (offset_start),
        .early_a(early_rise),
        .early_b(early_fall_q),
        .early_c(early_cross),
        .trim_a (trim_a_cal),
        .trim_b (trim_b_cal),
        .trim_c (trim_c_cal),
        .busy   (offset_busy),
        .done   (offset_done),
        .fail   (offset_fail)
    );

    // searches on the count
    freq_counter counter (
        .clk        (clk_logic),
        .rst_n      (logic_rst_n),
        .div8       (div8),
        .div8_rst_n (div8_rst_n),
        .run        (tracking || band_measuring || fine_measuring),
        .short_window(band_coarse),
        .n_div      (n_active),
        .count      (window_count),
        .count_error(count_error),
        .window_done(window_done)
    );

    band_search bands (
        .clk           (clk_logic),
        .rst_n         (logic_rst_n),
        .start         (band_start),
        .target        (target),
        .count         (window_count),
        .window_done   (window_done),
        .measuring     (band_measuring),
        .coarse        (band_coarse),
        .band          (search_band),
        .busy          (band_busy),
        .done          (band_done),
        .fail          (search_fail),
        .count_selected(count_selected),
        .count_other   (count_other),
        .other_valid   (other_valid),
        .ratio         (ratio)
    );

    assign band_delta = count_other > count_selected ? count_other - count_selected
                                                     : count_selected - count_other;

    fine_search fines (
        .clk          (clk_logic),
        .rst_n        (logic_rst_n),
        .start        (fine_start),
        .target       (target),
        .count        (window_count),
        .window_done  (window_done),
        .count_middle (count_selected),
        .middle_valid (!band_override),
        .band_delta   (band_delta),
        .early        (early_rise),
        .measuring    (fine_measuring),
        .injecting    (fine_injecting),
        .fine         (search_fine),
        .busy         (fine_busy),
        .done         (fine_done),
        .step_estimate(step_estimate)
    );

    // crossing and the signed decisions
    crossing_detect crossing (
        .clk           (clk_logic),
        .rst_n         (logic_rst_n),
        .start         (cross_start),
        .preset        (cross_preset),
        .preset_falling(preset_falling),
        .clear         (cross_clear),
        .early_rise    (early_rise),
        .early_fall    (early_fall_q),
        .early_cross   (early_cross),
        .done          (cross_done),
        .falling       (falling),
        .rise_early    (rise_early),
        .fall_early    (fall_early)
    );

    // early_rise is latched at the falling edge of clk_logic and holds for a
    // reference period, so it is taken without a synchroniser to keep the loop
    // delay at one cycle
    loop_filter filter (
        .clk     (clk_logic),
        .rst_n   (logic_rst_n),
        .load    (loop_load),
        .preset  (loop_preset),
        .run     (loop_run),
        .acquire (loop_acquire),
        .refine  (loop_refine),
        .nudge   (duty_stepped),
        .both    (loop_both),
        .early   (rise_early),
        .early_fall(fall_early),
        .ki_shift(ki_shift),
        .kp_shift(kp_shift),
        .fine     (fine),
        .coarse   (coarse),
        .converged(converged),
        .settled  (settled)
    );

    duty_cal duty (
        .clk   (clk_logic),
        .rst_n (logic_rst_n),
        .start (duty_start),
        .load  (duty_load || dcc_override),
        .preset(dcc_preset),
        .track (duty_track),
        .early   (fall_early),
        .balanced(rise_early != fall_early),
        .ready   (!coarse && state_q != BAND_STEP),
        .dcc     (dcc),
        .busy    (duty_busy),
        .stepped (duty_stepped),
        .done    (duty_done)
    );

    lock_detect detector (
        .clk        (clk_logic),
        .rst_n      (logic_rst_n),
        .tracking   (tracking),
        .locked     (state_q == LOCKED),
        .early      (rise_early),
        .balanced   (loop_both && rise_early != fall_early),
        .window_done(window_done),
        .count_error(count_error),
        .fine       (fine),
        .band       (band),
        .live       (live),
        .lock       (lock),
        .loss       (loss)
    );

    band_track tracker (
        .clk            (clk_logic),
        .rst_n          (logic_rst_n),
        .enable         (track_enable),
        .load           (step_load),
        .measured       (step_measured),
        .measured_faster(step_measured_faster),
        .ratio          (preset_en ? 10'd0 : ratio),
        .fine           (fine),
        .band           (band),
        .request        (track_request),
        .band_next      (track_band),
        .fine_next      (track_fine),
        .step_faster    (step_faster),
        .step_slower    (step_slower)
    );

    // outputs
    // analog controls come straight from flops so a state change cannot glitch them
    always_ff @(posedge clk_logic or negedge logic_rst_n) begin
        if (!logic_rst_n) begin
            inj_en_q    <= 1'b0;
            short       <= 1'b0;
            dac_startup <= 1'b0;
            pd          <= 1'b1;
            locked_q    <= 1'b0;
            cal_fail    <= 1'b0;
            trim_a      <= 6'd32;
            trim_b      <= 6'd32;
            trim_c      <= 6'd32;
            lengthen    <= '0;
            shorten     <= '0;
        end else begin
            // the state leaves for RESET on the same edge as pd rises
            inj_en_q    <= (tracking || fine_injecting) && enable;
            short       <= state_q == OFFSET_CAL && enable;
            dac_startup <= state_q == BIAS_WAIT && enable;
            pd          <= !enable;
            locked_q    <= state_q == LOCKED && enable;
            cal_fail    <= !trim_override && !preset_en && offset_fail;

            if (trim_override || preset_en) begin
                trim_a <= trim_a_preset;
                trim_b <= trim_b_preset;
                trim_c <= trim_c_preset;
            end else begin
                trim_a <= trim_a_cal;
                trim_b <= trim_b_cal;
                trim_c <= trim_c_cal;
            end

            // dcc code 64 is no correction
            if (dcc > 7'd64) begin
                lengthen <= 6'(dcc - 7'd64);
                shorten  <= '0;
            end else begin
                lengthen <= '0;
                shorten  <= (dcc == 7'd0) ? 6'd63 : 6'(7'd64 - dcc);
            end
        end
    end

    // with the reference stopped clk_logic stops too, so ref_lost from the
    // div8 domain drops injection and clears locked without a clock
    assign inj_en    = inj_en_q && !ref_lost;
    assign locked    = locked_q && !ref_lost;
    assign state     = state_q;
    assign band_fail = search_fail && !band_override;

endmodule
