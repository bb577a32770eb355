// Control and status registers on the REF clock.
`timescale 1ps/1ps

module regs (
    input  logic       clk,     // REF
    input  logic       rst_n,
    input  logic       we,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    input  logic [4:0] status,  // {REG_ERR, BAND_FAIL, CAL_FAIL, CAL_DONE, LOCK}
    output logic [1:0] divide,
    output logic       band_override_en,
    output logic [4:0] band_override,
    output logic       track_en,
    output logic       relock,  // restart the sequence on this edge
    output logic       reg_err
);

    localparam logic [1:0] DIVIDE_RESET = 2'b01;   // N = 16

    // Code 11 has no divide ratio. It is refused, and the old value is kept.
    // Any other DIV write and any band override write restart the sequence, even one that
    // repeats the value held, so every such write ends in a fresh lock.
    logic divide_ok;
    assign divide_ok = wdata[1:0] != 2'b11;
    assign relock = we && ((addr == 2'd0 && divide_ok) || addr == 2'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divide <= DIVIDE_RESET;
            band_override_en <= 1'b0;
            band_override <= 5'd0;
            track_en <= 1'b1;
            reg_err <= 1'b0;
        end else if (we) begin
            case (addr)
                2'd0: begin
                    if (divide_ok)
                        divide <= wdata[1:0];
                    reg_err <= !divide_ok;
                end
                2'd1: begin
                    band_override_en <= wdata[5];
                    band_override <= wdata[4:0];
                end
                2'd2: track_en <= wdata[0];
                default: ;
            endcase
        end
    end

    always_comb begin
        case (addr)
            2'd0: rdata = {6'd0, divide};
            2'd1: rdata = {2'd0, band_override_en, band_override};
            2'd2: rdata = {7'd0, track_en};
            default: rdata = {3'd0, status};
        endcase
    end

endmodule
