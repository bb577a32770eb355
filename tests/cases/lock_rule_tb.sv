// Lock detector and null servo driven from a stimulus file, one line of outputs a REF edge.
`timescale 1ps/1ps

module lock_rule_tb;
    logic       clk = 1'b0, rst_n = 1'b0;
    logic       early = 1'b0, late = 1'b0, early0 = 1'b0, late0 = 1'b0;
    logic       lock, mult, lsign, fail;
    logic       correcting_late, correcting_early, frame_end, stepped_up, stepped_down;
    logic [3:0] lmag;
    logic [3:0] stimulus [0:199999];
    integer     k, cycles;

    lockdet detector (
        .clk(clk), .rst_n(rst_n), .enable(1'b1), .clear(1'b0), .early(early), .late(late),
        .correcting_late(correcting_late), .correcting_early(correcting_early), .frame_end(frame_end),
        .stepped_up(stepped_up), .stepped_down(stepped_down), .lock(lock), .mult(mult)
    );

    nullservo servo (
        .clk(clk), .rst_n(rst_n), .count(lock), .early0(early0), .late0(late0), .lsign(lsign), .lmag(lmag),
        .fail(fail), .correcting_late(correcting_late), .correcting_early(correcting_early),
        .frame_end(frame_end), .stepped_up(stepped_up), .stepped_down(stepped_down)
    );

    always #2000 clk = ~clk;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 0;
        $readmemb("stimulus.txt", stimulus);
        #3000 rst_n = 1'b1;
        for (k = 0; k < cycles; k = k + 1) begin
            @(negedge clk);
            {early, late, early0, late0} = stimulus[k];
            @(posedge clk);
            #1 $display("CYCLE %0d %0d %0d %0d %0d", k, lock, lsign, lmag, fail);
        end
        $finish;
    end
endmodule
