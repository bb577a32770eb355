// Outer module with one register of its own.
module outer (
    input  logic       clk,
    input  logic [1:0] select,  // which half
    output logic [2:0] count,
    output logic       flag
);
    inner first (.clk(clk), .count(count));
    always_ff @(posedge clk)
        if (select <= 2'd1)
            flag <= 1'b1;
endmodule
