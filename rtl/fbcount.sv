// Feedback edge counter, carried into the reference domain in Gray code.
`timescale 1ps/1ps

module fbcount (
    input  logic       clk,     // REF
    input  logic       rst_n,   // REF domain, synchronised
    input  logic       fb,
    output logic [6:0] count    // FB rising edges so far, modulo 128
);

    // FB DOMAIN
    // FB stops while the divider is held in reset, so the counter's own reset is released by
    // FB edges and the counter starts a few edges late. Only differences of count are used.
    logic       fb_rst_n;
    logic [6:0] binary;
    logic [6:0] gray;

    reset_sync fb_reset (.clk(fb), .rst_n(rst_n), .sync_n(fb_rst_n));

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            binary <= 7'd0;
            gray <= 7'd0;
        end else begin
            binary <= binary + 7'd1;
            gray <= (binary + 7'd1) ^ ((binary + 7'd1) >> 1);
        end
    end

    // REF DOMAIN
    // Gray code changes one bit an edge, so the two-flop synchroniser sees either the old or
    // the new count, never a mixture.
    logic [6:0] gray_meta, gray_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= 7'd0;
            gray_sync <= 7'd0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    for (genvar i = 0; i < 7; i++) begin : gray_to_binary
        assign count[i] = ^gray_sync[6:i];
    end

endmodule
