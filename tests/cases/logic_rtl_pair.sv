// Two registers and one instance, for the register parser.
module inner (
    input  logic clk,
    output logic [2:0] count
);
    logic spare;
    always_ff @(posedge clk) begin
        count <= count + 3'd1;
        spare  <= ~spare;
    end
endmodule
