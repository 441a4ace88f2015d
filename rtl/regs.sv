module regs (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    // only the low bits of each register are implemented
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        enable,
    output logic        preset_en,
    output logic [3:0]  n_div,
    output logic [3:0]  ki_shift,
    output logic [3:0]  kp_shift,
    output logic        trim_override,
    output logic        dcc_override,
    output logic        band_override,
    output logic        fine_override,
    output logic        preset_falling,
    output logic [6:0]  dcc_preset,
    output logic [4:0]  band_preset,
    output logic [9:0]  fine_preset,
    output logic [5:0]  trim_a_preset,
    output logic [5:0]  trim_b_preset,
    output logic [5:0]  trim_c_preset,
    output logic [9:0]  band_step_preset,
    output logic        written,

    input  logic [6:0]  dcc_live,
    input  logic [4:0]  band_live,
    input  logic [9:0]  fine_live,
    input  logic [5:0]  trim_a_live,
    input  logic [5:0]  trim_b_live,
    input  logic [5:0]  trim_c_live,
    input  logic [19:0] band_step_live,
    input  logic [9:0]  count_live,
    input  logic [12:0] status
);

    localparam logic [7:0] CONTROL   = 8'h00;
    localparam logic [7:0] DCC       = 8'h04;
    localparam logic [7:0] BAND      = 8'h08;
    localparam logic [7:0] FINE      = 8'h0c;
    localparam logic [7:0] TRIM_A    = 8'h10;
    localparam logic [7:0] TRIM_B    = 8'h14;
    localparam logic [7:0] STATUS    = 8'h18;
    localparam logic [7:0] COUNT     = 8'h1c;
    localparam logic [7:0] TRIM_C    = 8'h20;
    localparam logic [7:0] BAND_STEP = 8'h24;

    logic access;
    logic mapped;

    assign access = psel && penable;
    assign pready = 1'b1;

    always_comb begin
        mapped = 1'b1;
        prdata = '0;
        case (paddr)
            CONTROL:   prdata = {11'd0, preset_falling, fine_override, band_override, dcc_override,
                                 trim_override, kp_shift, ki_shift, n_div, 2'b00, preset_en, enable};
            DCC:       prdata = {25'd0, dcc_live};
            BAND:      prdata = {27'd0, band_live};
            FINE:      prdata = {22'd0, fine_live};
            TRIM_A:    prdata = {26'd0, trim_a_live};
            TRIM_B:    prdata = {26'd0, trim_b_live};
            STATUS:    prdata = {19'd0, status};
            COUNT:     prdata = {22'd0, count_live};
            TRIM_C:    prdata = {26'd0, trim_c_live};
            BAND_STEP: prdata = {6'd0, band_step_live[19:10], 6'd0, band_step_live[9:0]};
            default:   mapped = 1'b0;
        endcase
    end

    assign pslverr = access && (!mapped || (pwrite && (paddr == STATUS || paddr == COUNT)));

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            enable           <= 1'b0;
            preset_en        <= 1'b0;
            n_div            <= 4'd12;
            // 1/8 code a decision tracks frequency at about 1 MHz with 1 ps rms
            // at the sampler. the proportional path is off, because the
            // injection already corrects the phase and a step only adds dither
            ki_shift         <= 4'd3;
            kp_shift         <= 4'd15;
            trim_override    <= 1'b0;
            dcc_override     <= 1'b0;
            band_override    <= 1'b0;
            fine_override    <= 1'b0;
            preset_falling   <= 1'b0;
            dcc_preset       <= 7'd64;
            band_preset      <= 5'd16;
            fine_preset      <= 10'd512;
            trim_a_preset    <= 6'd32;
            trim_b_preset    <= 6'd32;
            trim_c_preset    <= 6'd32;
            band_step_preset <= 10'd0;
            written          <= 1'b0;
        end else begin
            written <= 1'b0;
            if (access && pwrite) begin
                written <= 1'b1;
                case (paddr)
                    CONTROL: begin
                        enable         <= pwdata[0];
                        preset_en      <= pwdata[1];
                        n_div          <= pwdata[7:4];
                        ki_shift       <= pwdata[11:8];
                        kp_shift       <= pwdata[15:12];
                        trim_override  <= pwdata[16];
                        dcc_override   <= pwdata[17];
                        band_override  <= pwdata[18];
                        fine_override  <= pwdata[19];
                        preset_falling <= pwdata[20];
                    end
                    DCC:       dcc_preset       <= pwdata[6:0];
                    BAND:      band_preset      <= pwdata[4:0];
                    FINE:      fine_preset      <= pwdata[9:0];
                    TRIM_A:    trim_a_preset    <= pwdata[5:0];
                    TRIM_B:    trim_b_preset    <= pwdata[5:0];
                    TRIM_C:    trim_c_preset    <= pwdata[5:0];
                    BAND_STEP: band_step_preset <= pwdata[9:0];
                    default:   written          <= 1'b0;
                endcase
            end
        end
    end

endmodule
