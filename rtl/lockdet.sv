// Lock detector: raises LOCK and MULT after a run of in-window cycles and drops both together.
`timescale 1ps/1ps

module lockdet (
    input  logic clk,       // REF
    input  logic rst_n,
    input  logic enable,    // acquisition under way
    input  logic clear,     // drops LOCK and MULT on this edge
    input  logic early,     // lockwin levels, changed near REF and FB edges
    input  logic late,
    output logic lock,
    output logic mult
);

    localparam logic [4:0] LOCK_CYCLES = 5'd16;
    localparam logic [8:0] HOLD_CYCLES = 9'd256;
    localparam logic [2:0] DROP_CYCLES = 3'd4;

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
    logic       outside;
    logic [4:0] inside_run;
    logic [8:0] hold;
    logic [2:0] outside_run;

    assign outside = early_sync || late_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock <= 1'b0;
            mult <= 1'b0;
            inside_run <= 5'd0;
            hold <= 9'd0;
            outside_run <= 3'd0;
        end else if (clear || !enable) begin
            lock <= 1'b0;
            mult <= 1'b0;
            inside_run <= 5'd0;
            hold <= 9'd0;
            outside_run <= 3'd0;
        end else if (!lock) begin
            outside_run <= 3'd0;
            if (outside) begin
                inside_run <= 5'd0;
            end else if (inside_run == LOCK_CYCLES - 5'd1) begin
                inside_run <= 5'd0;
                lock <= 1'b1;
                mult <= 1'b1;
                hold <= HOLD_CYCLES - 9'd1;
            end else begin
                inside_run <= inside_run + 5'd1;
            end
        end else if (hold != 9'd0) begin
            hold <= hold - 9'd1;
        end else if (!outside) begin
            outside_run <= 3'd0;
        end else if (outside_run == DROP_CYCLES - 3'd1) begin
            // MULT falls with LOCK, so the narrow filter never sees an acquisition transient
            lock <= 1'b0;
            mult <= 1'b0;
            outside_run <= 3'd0;
        end else begin
            outside_run <= outside_run + 3'd1;
        end
    end

endmodule
