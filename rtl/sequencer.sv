module sequencer #(
    parameter int BIAS_CYCLES  = 64,
    parameter int LOCK_TIMEOUT = 2048,
    parameter int STEP_TIMEOUT = 256
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       preset_en,
    input  logic [3:0] n_div,
    input  logic       trim_override,
    input  logic       dcc_override,
    input  logic       band_override,
    input  logic       fine_override,
    input  logic [4:0] band_preset,
    input  logic [9:0] fine_preset,
    input  logic [9:0] band_step_preset,
    input  logic       ref_lost,

    input  logic       offset_done,
    input  logic       band_done,
    input  logic       band_fail,
    input  logic [4:0] search_band,
    input  logic       other_valid,
    input  logic       fine_done,
    input  logic [9:0] search_fine,
    input  logic [9:0] step_estimate,
    input  logic       cross_done,
    input  logic       converged,
    input  logic       lock,
    input  logic       loss,
    input  logic       duty_done,
    input  logic       track_request,
    input  logic [4:0] track_band,
    input  logic [9:0] track_fine,
    input  logic [9:0] fine,

    output logic [3:0] state,
    output logic [3:0] n_active,
    output logic       offset_start,
    output logic       band_start,
    output logic       fine_start,
    output logic       cross_start,
    output logic       cross_preset,
    output logic       cross_clear,
    output logic       duty_start,
    output logic       duty_load,
    output logic       duty_track,
    output logic [4:0] band,
    output logic       loop_load,
    output logic [9:0] loop_preset,
    output logic       loop_run,
    output logic       loop_acquire,
    output logic       loop_refine,
    output logic       loop_both,
    output logic       tracking,
    output logic       track_enable,
    output logic       step_load,
    output logic [9:0] step_measured,
    output logic       step_measured_faster,
    output logic       band_step_valid,
    output logic       lost_lock
);

    localparam logic [3:0] RESET       = 4'd0;
    localparam logic [3:0] BIAS_WAIT   = 4'd1;
    localparam logic [3:0] OFFSET_CAL  = 4'd2;
    localparam logic [3:0] BAND_SEARCH = 4'd3;
    localparam logic [3:0] FINE_SEARCH = 4'd4;
    localparam logic [3:0] INJECT      = 4'd5;
    localparam logic [3:0] DUTY_CAL    = 4'd6;
    localparam logic [3:0] LOCKED      = 4'd7;
    localparam logic [3:0] CROSSING    = 4'd8;
    localparam logic [3:0] BAND_STEP   = 4'd9;
    localparam logic [3:0] REF_HOLD    = 4'd10;

    logic        preset_mode;
    logic        calibrated;
    logic        offset_pending;
    logic        band_pending;
    logic        duty_pending;
    logic        stepping;
    logic [11:0] timer;
    logic [4:0]  band_home;
    logic [9:0]  fine_home;
    logic [9:0]  step_preload;
    logic        step_down;
    logic        injecting;
    logic        restart;
    logic        offset_running;
    logic        band_running;
    logic        duty_finished;
    logic        start_step;
    logic        end_step;
    logic        step_taken;

    assign injecting = state == CROSSING || state == INJECT || state == BAND_STEP
                    || state == DUTY_CAL || state == LOCKED;
    assign tracking  = injecting;
    assign loop_run  = !fine_override && (state == INJECT || state == DUTY_CAL || state == LOCKED
                                          || (state == BAND_STEP && stepping));
    // until the duty code is found the loop centres the ring between both edges
    assign loop_both    = !preset_mode && (state == INJECT || state == BAND_STEP || state == DUTY_CAL);
    assign track_enable = state == LOCKED && band_step_valid && !band_override && !fine_override;
    assign duty_track   = state == LOCKED && !dcc_override;

    // the faster neighbour is used for the band-step measurement when fine
    // sits in its upper half, so that the preload stays inside the range
    assign step_down    = (fine >= 10'd512 && band != 5'd0) || band == 5'd31;
    assign step_preload = step_down ? (step_estimate > fine ? 10'd0 : fine - step_estimate)
                                    : (step_estimate > 10'd1023 - fine ? 10'd1023 : fine + step_estimate);

    // the band step is measured as soon as the loop has converged at home, so
    // that the count windows are clean again by the time the duty code is found
    assign duty_finished  = !duty_pending || duty_done;
    assign start_step     = state == INJECT && !preset_mode && converged && !step_taken
                         && other_valid && !band_override;
    assign end_step       = state == BAND_STEP && stepping && (converged || timer == 12'(STEP_TIMEOUT));
    assign restart        = n_div != n_active;
    assign offset_running = offset_pending && !offset_done;
    assign band_running   = band_pending && !band_done;

    // fine is imposed on the loop filter during the searches and on override
    always_comb begin
        loop_load   = 1'b0;
        loop_preset = fine;
        if (fine_override) begin
            loop_load   = 1'b1;
            loop_preset = fine_preset;
        end else if (state == OFFSET_CAL || state == BAND_SEARCH) begin
            loop_load   = 1'b1;
            loop_preset = 10'd512;
        end else if (state == FINE_SEARCH) begin
            loop_load   = 1'b1;
            loop_preset = search_fine;
        end else if (state == RESET && enable && preset_en) begin
            loop_load   = 1'b1;
            loop_preset = fine_preset;
        end else if (start_step) begin
            loop_load   = 1'b1;
            loop_preset = step_preload;
        end else if (end_step) begin
            loop_load   = 1'b1;
            loop_preset = fine_home;
        end else if (track_request) begin
            loop_load   = 1'b1;
            loop_preset = track_fine;
        end
    end

    // the fine search leaves the ring within the lock range, so the loop starts
    // from smaller steps than after the band-step preload
    assign loop_acquire = start_step;
    assign loop_refine  = state == CROSSING && cross_done;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= RESET;
            n_active        <= 4'd12;
            preset_mode     <= 1'b0;
            calibrated      <= 1'b0;
            offset_pending  <= 1'b0;
            band_pending    <= 1'b0;
            duty_pending    <= 1'b0;
            stepping        <= 1'b0;
            step_taken      <= 1'b0;
            timer           <= '0;
            band            <= 5'd16;
            band_home       <= 5'd16;
            fine_home       <= 10'd512;
            step_load       <= 1'b0;
            step_measured   <= '0;
            step_measured_faster <= 1'b0;
            band_step_valid <= 1'b0;
            offset_start    <= 1'b0;
            band_start      <= 1'b0;
            fine_start      <= 1'b0;
            cross_start     <= 1'b0;
            cross_preset    <= 1'b0;
            cross_clear     <= 1'b0;
            duty_start      <= 1'b0;
            duty_load       <= 1'b0;
            lost_lock       <= 1'b0;
        end else begin
            offset_start <= 1'b0;
            band_start   <= 1'b0;
            fine_start   <= 1'b0;
            cross_start  <= 1'b0;
            cross_preset <= 1'b0;
            cross_clear  <= 1'b0;
            duty_start   <= 1'b0;
            duty_load    <= 1'b0;
            step_load    <= 1'b0;
            if (timer != '1)
                timer <= timer + 1'b1;

            // band
            if (band_override)
                band <= band_preset;
            else if (state == OFFSET_CAL || state == BAND_SEARCH)
                band <= search_band;
            else if (track_request)
                band <= track_band;

            if (!enable) begin
                state        <= RESET;
                lost_lock    <= 1'b0;
                cross_clear  <= 1'b1;
                duty_load    <= 1'b1;
                calibrated   <= 1'b0;
                preset_mode  <= 1'b0;
            end else if (state != RESET && restart) begin
                n_active <= n_div;
                cross_clear <= 1'b1;
                if (preset_mode) begin
                    state <= RESET;
                end else if (calibrated) begin
                    state        <= BAND_SEARCH;
                    band_start   <= !band_override;
                    band_pending <= !band_override;
                end else begin
                    state <= BIAS_WAIT;
                    timer <= '0;
                end
            end else if (state != RESET && state != REF_HOLD && ref_lost) begin
                state       <= REF_HOLD;
                cross_clear <= 1'b1;
                if (state == LOCKED)
                    lost_lock <= 1'b1;
            end else begin
                case (state)
                    RESET: begin
                        n_active <= n_div;
                        timer    <= '0;
                        if (preset_en) begin
                            // trims come from the registers in preset mode
                            preset_mode     <= 1'b1;
                            calibrated      <= 1'b1;
                            band            <= band_preset;
                            step_load       <= 1'b1;
                            step_measured   <= band_step_preset;
                            step_measured_faster <= 1'b1;
                            band_step_valid <= band_step_preset != '0;
                            cross_preset    <= 1'b1;
                            duty_load       <= 1'b1;
                            state           <= INJECT;
                        end else begin
                            preset_mode     <= 1'b0;
                            band_step_valid <= 1'b0;
                            state           <= BIAS_WAIT;
                        end
                    end

                    BIAS_WAIT: if (timer == 12'(BIAS_CYCLES - 1)) begin
                        offset_start   <= !trim_override;
                        offset_pending <= !trim_override;
                        band_start     <= !band_override;
                        band_pending   <= !band_override;
                        state          <= trim_override ? BAND_SEARCH : OFFSET_CAL;
                    end

                    // the band search runs beside the offset calibration
                    OFFSET_CAL, BAND_SEARCH: begin
                        if (offset_done || trim_override) begin
                            offset_pending <= 1'b0;
                            calibrated     <= 1'b1;
                        end
                        if (band_done)
                            band_pending <= 1'b0;
                        if (!offset_running)
                            state <= BAND_SEARCH;
                        if (!offset_running && !band_running && !(band_fail && !band_override)) begin
                            state       <= fine_override ? CROSSING : FINE_SEARCH;
                            fine_start  <= !fine_override;
                            cross_start <= fine_override;
                            timer       <= '0;
                        end
                    end

                    FINE_SEARCH: if (fine_done) begin
                        state       <= CROSSING;
                        cross_start <= 1'b1;
                        timer       <= '0;
                    end

                    // the duty calibration starts with the acquisition and counts
                    // its decisions once the loop steps by a code or less, and it
                    // pauses during the band step
                    CROSSING: if (cross_done) begin
                        duty_start   <= !dcc_override;
                        duty_pending <= !dcc_override;
                        step_taken   <= 1'b0;
                        state        <= INJECT;
                    end

                    INJECT: begin
                        if (preset_mode) begin
                            if (lock)
                                state <= LOCKED;
                        end else if (start_step) begin
                            band_home <= band;
                            fine_home <= fine;
                            band      <= step_down ? band - 1'b1 : band + 1'b1;
                            step_measured_faster <= step_down;
                            stepping  <= 1'b1;
                            timer     <= '0;
                            state     <= BAND_STEP;
                        end else if (converged) begin
                            timer <= '0;
                            state <= DUTY_CAL;
                        end
                        if (timer == 12'(LOCK_TIMEOUT)) begin
                            state        <= BAND_SEARCH;
                            band_start   <= !band_override;
                            band_pending <= !band_override;
                            cross_clear  <= 1'b1;
                            preset_mode  <= 1'b0;
                        end
                    end

                    DUTY_CAL: begin
                        if (duty_done)
                            duty_pending <= 1'b0;
                        if (duty_finished && lock) begin
                            state <= LOCKED;
                        end else if (timer == 12'(LOCK_TIMEOUT)) begin
                            state        <= BAND_SEARCH;
                            band_start   <= !band_override;
                            band_pending <= !band_override;
                            cross_clear  <= 1'b1;
                        end
                    end

                    // a neighbour band that never settles leaves the estimate
                    BAND_STEP: begin
                        if (end_step) begin
                            step_load       <= 1'b1;
                            step_measured   <= timer == 12'(STEP_TIMEOUT) ? step_estimate
                                             : fine > fine_home ? fine - fine_home : fine_home - fine;
                            band_step_valid <= 1'b1;
                            step_taken      <= 1'b1;
                            band            <= band_home;
                            stepping        <= 1'b0;
                            timer           <= '0;
                            state           <= DUTY_CAL;
                        end
                    end

                    LOCKED: if (loss) begin
                        lost_lock    <= 1'b1;
                        cross_clear  <= 1'b1;
                        preset_mode  <= 1'b0;
                        state        <= BAND_SEARCH;
                        band_start   <= !band_override;
                        band_pending <= !band_override;
                    end

                    REF_HOLD: if (!ref_lost) begin
                        preset_mode <= 1'b0;
                        if (calibrated) begin
                            state        <= BAND_SEARCH;
                            band_start   <= !band_override;
                            band_pending <= !band_override;
                        end else begin
                            state <= BIAS_WAIT;
                            timer <= '0;
                        end
                    end

                    default: state <= RESET;
                endcase
            end
        end
    end

endmodule
