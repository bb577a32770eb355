// Static-offset servo: steps the leak DAC code from the zero-threshold sign counted over frames.
`timescale 1ps/1ps

module nullservo (
    input  logic       clk,     // REF
    input  logic       rst_n,
    input  logic       count,   // LOCK
    input  logic       early0,  // lockwin levels, changed near REF and FB edges
    input  logic       late0,
    output logic       lsign,   // 1 sinks from VX
    output logic [3:0] lmag,
    output logic       fail,    // sticky until reset

    // LOCK DETECTOR
    output logic       correcting_late,     // running count leans late and LCODE can rise
    output logic       correcting_early,
    output logic       frame_end,
    output logic       stepped_up,          // with frame_end
    output logic       stepped_down
);

    localparam logic [9:0] FRAME_END = 10'd1023;
    localparam logic signed [11:0] THRESHOLD = 12'sd128;
    localparam logic signed [4:0] CODE_MAX = 5'sd15;
    localparam logic signed [4:0] CODE_MIN = -5'sd15;

    // SYNCHRONISERS
    // The same two stages as the lock detector's, so both see a reference cycle on the same edge.
    logic early_meta, early_sync, late_meta, late_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_meta <= 1'b0;
            early_sync <= 1'b0;
            late_meta <= 1'b0;
            late_sync <= 1'b0;
        end else begin
            early_meta <= early0;
            early_sync <= early_meta;
            late_meta <= late0;
            late_sync <= late_meta;
        end
    end

    // CYCLE VOTE
    // A cycle with both or neither set lies in the flip-flops' dead band and is not counted.
    logic signed [1:0] vote;

    always_comb begin
        if (late_sync && !early_sync)
            vote = 2'sd1;
        else if (early_sync && !late_sync)
            vote = -2'sd1;
        else
            vote = 2'sd0;
    end

    // FRAME COUNT
    logic [9:0]         frame_cycle;
    logic signed [11:0] balance, total;
    logic signed [4:0]  lcode, next_code;
    logic               raise, lower;

    assign total = balance + 12'(vote);
    assign frame_end = count && frame_cycle == FRAME_END;
    assign raise = frame_end && total > THRESHOLD;
    assign lower = frame_end && total < -THRESHOLD;

    always_comb begin
        next_code = lcode;
        if (raise && lcode != CODE_MAX)
            next_code = lcode + 5'sd1;
        else if (lower && lcode != CODE_MIN)
            next_code = lcode - 5'sd1;
    end

    assign stepped_up = next_code > lcode;
    assign stepped_down = next_code < lcode;

    // SIDE UNDER CORRECTION
    // Read on the same edge as the lock detector's window levels, this cycle's vote included.
    assign correcting_late = !fail && total > 12'sd0 && lcode != CODE_MAX;
    assign correcting_early = !fail && total < 12'sd0 && lcode != CODE_MIN;

    // The count holds while LOCK is low, so a partial frame resumes after the relock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame_cycle <= 10'd0;
            balance <= 12'sd0;
        end else if (frame_end) begin
            frame_cycle <= 10'd0;
            balance <= 12'sd0;
        end else if (count) begin
            frame_cycle <= frame_cycle + 10'd1;
            balance <= total;
        end
    end

    // CODE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lcode <= 5'sd0;
            lsign <= 1'b0;
            lmag <= 4'd0;
            fail <= 1'b0;
        end else begin
            lcode <= next_code;
            lsign <= next_code < 0;
            lmag <= next_code < 0 ? 4'(-next_code) : 4'(next_code);
            if ((raise && lcode == CODE_MAX) || (lower && lcode == CODE_MIN))
                fail <= 1'b1;
        end
    end

endmodule
