// Port adapter that gives the whole control logic one input and one output vector for d_cosim.
`timescale 1ps/1ps

module cal_cosim (
    input  logic [3:0]  in,     // REF, CMPOUT, reset (low active), REG_WE
    output logic [16:0] out     // FINISHED, NCODE[4:0], RCODE[4:0], CALSEL, CHOP, CMPEN, MULT, CAL_DONE, CAL_FAIL
);

    // A write to address 1 sets BAND_OVR_EN with the reset band, so the sequence goes from the
    // calibration to acquisition without the band search. FB and the lock window's outputs stay
    // low, and the lock detector reads every cycle as inside the window.
    localparam logic [7:0] BAND_OVERRIDE = 8'b0011_0000;

    enntau_logic control (
        .REF(in[3]), .rst_n(in[1]), .FB(1'b0), .EARLY(1'b0), .LATE(1'b0), .EARLY0(1'b0), .LATE0(1'b0),
        .CMPOUT(in[2]),
        .REG_WE(in[0]), .REG_ADDR(2'd1), .REG_WDATA(BAND_OVERRIDE), .REG_RDATA(),
        .BAND(), .NCODE(out[15:11]), .RCODE(out[10:6]), .MULT(out[2]), .CALSEL(out[5]),
        .PRESET(), .EN(), .START(), .RSTN(), .NSEL(), .DIV(), .CMPEN(out[3]), .CHOP(out[4]),
        .LSIGN(), .LMAG(),
        .LOCK(), .CAL_DONE(out[1]), .CAL_FAIL(out[0]), .BAND_FAIL(), .REG_ERR()
    );

    // FINISHED rises on the first REF rise after MULT, and the bench stops the run there.
    logic finished;
    always_ff @(posedge in[3] or negedge in[1]) begin
        if (!in[1])
            finished <= 1'b0;
        else
            finished <= out[2];
    end
    assign out[16] = finished;

endmodule
