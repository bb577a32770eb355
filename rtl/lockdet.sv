// Lock detector: raises LOCK and MULT after a run of in-window cycles and drops both together.
`timescale 1ps/1ps

module lockdet (
    input  logic clk,       // REF
    input  logic rst_n,
    input  logic enable,    // acquisition under way
    input  logic clear,     // drops LOCK and MULT on this edge
    input  logic early,     // lockwin levels, changed near REF and FB edges
    input  logic late,

    // NULL SERVO
    input  logic correcting_late,
    input  logic correcting_early,
    input  logic frame_end,
    input  logic stepped_up,
    input  logic stepped_down,

    output logic lock,
    output logic mult
);

    localparam logic [4:0] LOCK_CYCLES = 5'd16;
    localparam logic [8:0] HOLD_CYCLES = 9'd256;
    localparam logic [2:0] DROP_CYCLES = 3'd4;
    localparam logic [12:0] PURSUIT_CYCLES = 13'd8191;     // eight frames, less one

    // SYNCHRONISERS
    // lockwin decides a window after the first of UP and DN, which can fall close to a REF
    // edge when FB leads.
    logic early_meta, early_sync, late_meta, late_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_meta <= 1'b0;
            early_sync <= 1'b0;
            late_meta <= 1'b0;
            late_sync <= 1'b0;
        end else begin
            early_meta <= early;
            early_sync <= early_meta;
            late_meta <= late;
            late_sync <= late_meta;
        end
    end

    // WINDOW COUNTS
    logic       outside, late_side, early_side;
    logic [4:0] inside_run;
    logic [8:0] hold;
    logic [2:0] outside_run;

    assign outside = early_sync || late_sync;
    assign late_side = late_sync && !early_sync;
    assign early_side = early_sync && !late_sync;

    // PURSUIT OF A STATIC OFFSET
    // A lock lost on the side the null servo is correcting arms the next lock. After its hold,
    // out-of-window cycles on that side are excused while the servo still corrects that side.
    // The pursuit ends when a frame ends without a step that way, when 16 cycles in a row lie
    // in the window after an excused one, or when its cycles run out. An excused cycle neither
    // counts toward the drop nor breaks a run of the other side.
    logic        armed, armed_late, pursuit, pursuit_late, offset_seen;
    logic [12:0] pursuit_left;
    logic        servo_side, excused, pursuit_over;

    assign servo_side = (late_side && correcting_late) || (early_side && correcting_early);
    assign excused = pursuit && (pursuit_late ? late_side && correcting_late : early_side && correcting_early);
    assign pursuit_over = pursuit_left == 13'd0
                          || (frame_end && !(pursuit_late ? stepped_up : stepped_down))
                          || (offset_seen && !outside && inside_run == LOCK_CYCLES - 5'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock <= 1'b0;
            mult <= 1'b0;
            inside_run <= 5'd0;
            hold <= 9'd0;
            outside_run <= 3'd0;
            armed <= 1'b0;
            armed_late <= 1'b0;
            pursuit <= 1'b0;
            pursuit_late <= 1'b0;
            pursuit_left <= 13'd0;
            offset_seen <= 1'b0;
        end else if (clear || !enable) begin
            lock <= 1'b0;
            mult <= 1'b0;
            inside_run <= 5'd0;
            hold <= 9'd0;
            outside_run <= 3'd0;
            armed <= 1'b0;
            pursuit <= 1'b0;
        end else if (!lock) begin
            outside_run <= 3'd0;
            if (outside) begin
                inside_run <= 5'd0;
            end else if (inside_run == LOCK_CYCLES - 5'd1) begin
                inside_run <= 5'd0;
                lock <= 1'b1;
                mult <= 1'b1;
                hold <= HOLD_CYCLES - 9'd1;
                pursuit <= armed;
                pursuit_late <= armed_late;
                pursuit_left <= PURSUIT_CYCLES;
                offset_seen <= 1'b0;
                armed <= 1'b0;
            end else begin
                inside_run <= inside_run + 5'd1;
            end
        end else if (hold != 9'd0) begin
            hold <= hold - 9'd1;
        end else begin
            if (pursuit && pursuit_over)
                pursuit <= 1'b0;
            else if (pursuit)
                pursuit_left <= pursuit_left - 13'd1;

            if (outside)
                inside_run <= 5'd0;
            else if (inside_run != LOCK_CYCLES - 5'd1)
                inside_run <= inside_run + 5'd1;

            if (!outside) begin
                outside_run <= 3'd0;
            end else if (excused) begin
                offset_seen <= 1'b1;
            end else if (outside_run == DROP_CYCLES - 3'd1) begin
                // MULT falls with LOCK, so the narrow filter never sees an acquisition transient
                lock <= 1'b0;
                mult <= 1'b0;
                outside_run <= 3'd0;
                pursuit <= 1'b0;
                armed <= servo_side;
                armed_late <= late_side;
            end else begin
                outside_run <= outside_run + 3'd1;
            end
        end
    end

endmodule
