// Enntau control logic: registers, start-up sequence, band search, lock detector, calibration and offset null.
`timescale 1ps/1ps

module enntau_logic (
    input  logic       REF,
    input  logic       rst_n,
    input  logic       FB,
    input  logic       EARLY,
    input  logic       LATE,
    input  logic       EARLY0,
    input  logic       LATE0,
    input  logic       CMPOUT,

    // REGISTER PORT
    input  logic       REG_WE,
    input  logic [1:0] REG_ADDR,
    input  logic [7:0] REG_WDATA,
    output logic [7:0] REG_RDATA,

    // ANALOG CONTROLS
    output logic [4:0] BAND,
    output logic [4:0] NCODE,
    output logic [4:0] RCODE,   // replica bank code
    output logic       MULT,
    output logic       CALSEL,
    output logic       PRESET,
    output logic       EN,
    output logic       START,
    output logic       RSTN,
    output logic [2:0] NSEL,
    output logic [1:0] DIV,
    output logic       CMPEN,
    output logic       CHOP,
    output logic       LSIGN,
    output logic [3:0] LMAG,

    // STATUS
    output logic       LOCK,
    output logic       CAL_DONE,
    output logic       CAL_FAIL,
    output logic       BAND_FAIL,
    output logic       REG_ERR
);

    localparam logic [1:0] INIT = 2'd0, SEARCH = 2'd1, RUN = 2'd2;
    localparam logic [2:0] START_CYCLES = 3'd4;
    localparam logic [2:0] RSTN_CYCLE = 3'd6;

    // RESET
    logic rst_sync_n;
    reset_sync ref_reset (.clk(REF), .rst_n(rst_n), .sync_n(rst_sync_n));

    // REGISTERS
    logic       band_override_en, track_en, relock;
    logic [4:0] band_override;

    regs registers (
        .clk(REF), .rst_n(rst_sync_n),
        .we(REG_WE), .addr(REG_ADDR), .wdata(REG_WDATA), .rdata(REG_RDATA),
        .status({REG_ERR, BAND_FAIL, CAL_FAIL, CAL_DONE, LOCK}),
        .divide(DIV), .band_override_en(band_override_en), .band_override(band_override),
        .track_en(track_en), .relock(relock), .reg_err(REG_ERR)
    );

    // SEQUENCE
    // After reset, a DIV write or a band override write: START pulsed with the divider held,
    // then the calibration and the band search side by side under preset, then acquisition
    // with the pump on.
    logic [1:0] state;
    logic [2:0] init_cycle;
    logic       search_start;
    logic       cal_done, cal_fail, band_done, band_fail;

    always_ff @(posedge REF or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state <= INIT;
            init_cycle <= 3'd0;
            search_start <= 1'b0;
            START <= 1'b1;
            RSTN <= 1'b0;
            PRESET <= 1'b1;
            EN <= 1'b0;
        end else if (relock) begin
            state <= INIT;
            init_cycle <= 3'd0;
            search_start <= 1'b0;
            START <= 1'b1;
            RSTN <= 1'b0;
            PRESET <= 1'b1;
            EN <= 1'b0;
        end else begin
            search_start <= 1'b0;
            case (state)
                INIT: begin
                    // Compare the count before its increment, which wraps to 0 on the last cycle
                    // in three bits and would raise START and drop RSTN for the rest of the run.
                    init_cycle <= init_cycle + 3'd1;
                    START <= init_cycle < START_CYCLES - 3'd1;
                    RSTN <= init_cycle >= RSTN_CYCLE - 3'd1;
                    if (init_cycle == 3'd7) begin
                        state <= SEARCH;
                        search_start <= 1'b1;
                    end
                end
                SEARCH: begin
                    if (!search_start && cal_done && (band_done || band_override_en)) begin
                        state <= RUN;
                        PRESET <= 1'b0;
                        EN <= 1'b1;
                    end
                end
                default: ;
            endcase
        end
    end

    // FEEDBACK COUNT AND BAND SEARCH
    logic [6:0] fb_count;
    logic [4:0] searched_band;

    fbcount feedback (.clk(REF), .rst_n(rst_sync_n), .fb(FB), .count(fb_count));

    band search (
        .clk(REF), .rst_n(rst_sync_n), .start(search_start && !band_override_en),
        .fb_count(fb_count), .band(searched_band), .done(band_done), .fail(band_fail)
    );

    // LOCK DETECTOR
    logic correcting_late, correcting_early, frame_end, stepped_up, stepped_down;

    lockdet detector (
        .clk(REF), .rst_n(rst_sync_n), .enable(state == RUN), .clear(relock),
        .early(EARLY), .late(LATE),
        .correcting_late(correcting_late), .correcting_early(correcting_early),
        .frame_end(frame_end), .stepped_up(stepped_up), .stepped_down(stepped_down),
        .lock(LOCK), .mult(MULT)
    );

    // CALIBRATION
    cal calibration (
        .clk(REF), .rst_n(rst_sync_n), .start(search_start), .track(LOCK && track_en),
        .cmpout(CMPOUT), .ncode(NCODE), .rcode(RCODE), .calsel(CALSEL), .chop(CHOP),
        .cmpen(CMPEN), .done(cal_done), .fail(cal_fail)
    );

    // OFFSET NULL
    logic null_fail;

    nullservo offset_null (
        .clk(REF), .rst_n(rst_sync_n), .count(LOCK), .early0(EARLY0), .late0(LATE0),
        .lsign(LSIGN), .lmag(LMAG), .fail(null_fail),
        .correcting_late(correcting_late), .correcting_early(correcting_early),
        .frame_end(frame_end), .stepped_up(stepped_up), .stepped_down(stepped_down)
    );

    // OUTPUT REGISTERS
    // NSEL is thermometer coded: seven pump cells, an eighth for N = 16 and a ninth for N = 18.
    always_ff @(posedge REF or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            BAND <= 5'd16;
            NSEL <= 3'b011;
            CAL_DONE <= 1'b0;
            CAL_FAIL <= 1'b0;
            BAND_FAIL <= 1'b0;
        end else begin
            BAND <= band_override_en ? band_override : searched_band;
            case (DIV)
                2'b00: NSEL <= 3'b001;
                2'b10: NSEL <= 3'b111;
                default: NSEL <= 3'b011;
            endcase
            CAL_DONE <= cal_done && state != INIT && !relock;
            // The servo's end-code failure survives relocks, and the searches' is cleared by them.
            CAL_FAIL <= (cal_fail && state != INIT && !relock) || null_fail;
            BAND_FAIL <= band_fail && !band_override_en && state != INIT && !relock;
        end
    end

endmodule
