// Port adapter that gives the calibration logic one input and one output vector for d_cosim.
`timescale 1ps/1ps

module cal_cosim (
    input  logic [3:0]  in,     // REF, CMPOUT, reset (low active), START
    output logic [15:0] out     // FINISHED, NCODE[4:0], RCODE[4:0], CALSEL, CHOP, CMPCLK, DONE, FAIL
);

    cal calibration (
        .clk(in[3]), .cmpout(in[2]), .rst_n(in[1]), .start(in[0]), .track(1'b0),
        .ncode(out[14:10]), .rcode(out[9:5]), .calsel(out[4]), .chop(out[3]), .cmpclk(out[2]),
        .done(out[1]), .fail(out[0])
    );

    // FINISHED rises on the second REF rise after DONE, and the bench stops the run there.
    logic [1:0] after_done;
    always_ff @(posedge in[3] or negedge in[1]) begin
        if (!in[1])
            after_done <= 2'b00;
        else
            after_done <= {after_done[0], out[1]};
    end
    assign out[15] = after_done[1];

endmodule
