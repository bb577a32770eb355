// Port adapter that gives the calibration logic one input and one output vector for d_cosim.
`timescale 1ps/1ps

module cal_cosim (
    input  logic [3:0]  in,     // REF, CMPOUT, reset (low active), START
    output logic [14:0] out     // NCODE[4:0], RCODE[4:0], CALSEL, CHOP, CMPCLK, DONE, FAIL
);

    cal calibration (
        .clk(in[3]), .cmpout(in[2]), .rst_n(in[1]), .start(in[0]), .track(1'b0),
        .ncode(out[14:10]), .rcode(out[9:5]), .calsel(out[4]), .chop(out[3]), .cmpclk(out[2]),
        .done(out[1]), .fail(out[0])
    );

endmodule
