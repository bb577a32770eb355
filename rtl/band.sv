// Band search: five binary steps on the FB count at VMID, then the nearer of two bands.
`timescale 1ps/1ps

module band (
    input  logic       clk,     // REF
    input  logic       rst_n,
    input  logic       start,   // one-cycle pulse
    input  logic [6:0] fb_count,
    output logic [4:0] band,
    output logic       done,
    output logic       fail
);

    localparam logic [5:0] SETTLE_CYCLES = 6'd8;
    localparam logic [5:0] COUNT_CYCLES = 6'd32;
    localparam logic [6:0] TARGET = 7'd32;     // FB at REF frequency over the window
    localparam logic [6:0] TOLERANCE = 7'd4;   // an end band further off than this misses

    localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, COUNT = 2'd2;

    logic [1:0] state;
    logic [5:0] cycle;
    logic [2:0] bit_index;
    logic       extra;           // measuring band 0, which the binary steps never try
    logic [4:0] kept;            // slowest band found above the target so far
    logic       have_kept;
    logic [6:0] count_kept, count_above, window_start;

    // MEASUREMENT
    logic [6:0] measured;
    logic [4:0] trial;
    logic       fast;
    assign measured = fb_count - window_start;
    assign trial = kept | (5'd1 << bit_index);
    assign fast = measured > TARGET;           // a higher code is slower, so keep the bit

    // CHOICE
    // Band kept against band kept + 1, on the distance of their counts from the target.
    // A tie goes to the lower code.
    logic [6:0] count_low, distance_low, distance_high;
    logic [4:0] chosen;
    logic       choose_high;
    logic [6:0] distance_chosen;

    function automatic logic [6:0] distance(input logic [6:0] value);
        return (value > TARGET) ? value - TARGET : TARGET - value;
    endfunction

    assign count_low = extra ? measured : count_kept;
    assign distance_low = distance(count_low);
    assign distance_high = distance(count_above);
    assign choose_high = kept != 5'd31 && distance_high < distance_low;
    assign chosen = choose_high ? kept + 5'd1 : kept;
    assign distance_chosen = choose_high ? distance_high : distance_low;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            cycle <= 6'd0;
            bit_index <= 3'd4;
            extra <= 1'b0;
            kept <= 5'd0;
            have_kept <= 1'b0;
            count_kept <= 7'd0;
            count_above <= 7'd0;
            window_start <= 7'd0;
            band <= 5'd16;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (start) begin
            state <= SETTLE;
            cycle <= 6'd0;
            bit_index <= 3'd4;
            extra <= 1'b0;
            kept <= 5'd0;
            have_kept <= 1'b0;
            band <= 5'd16;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (cycle == SETTLE_CYCLES - 6'd1) begin
                        state <= COUNT;
                        cycle <= 6'd0;
                        window_start <= fb_count;
                    end else begin
                        cycle <= cycle + 6'd1;
                    end
                end

                COUNT: begin
                    if (cycle != COUNT_CYCLES - 6'd1) begin
                        cycle <= cycle + 6'd1;
                    end else if (extra || (bit_index == 3'd0 && (have_kept || fast))) begin
                        // LAST MEASUREMENT
                        state <= IDLE;
                        done <= 1'b1;
                        if (extra) begin
                            band <= chosen;
                            fail <= distance_chosen > TOLERANCE;
                        end else if (fast) begin
                            // band kept + 1 was measured before, unless this trial is band 31
                            kept <= trial;
                            band <= (trial != 5'd31 && distance(count_above) < distance(measured)) ? trial + 5'd1 : trial;
                            fail <= ((trial != 5'd31 && distance(count_above) < distance(measured)) ? distance(count_above) : distance(measured)) > TOLERANCE;
                        end else begin
                            count_above <= measured;
                            band <= (distance(measured) < distance(count_kept)) ? trial : kept;
                            fail <= ((distance(measured) < distance(count_kept)) ? distance(measured) : distance(count_kept)) > TOLERANCE;
                        end
                    end else begin
                        // BINARY STEP
                        state <= SETTLE;
                        cycle <= 6'd0;
                        if (fast) begin
                            kept <= trial;
                            have_kept <= 1'b1;
                            count_kept <= measured;
                        end else begin
                            count_above <= measured;
                        end
                        if (bit_index == 3'd0) begin
                            // nothing ran fast, so band 0 is measured as well
                            extra <= 1'b1;
                            band <= 5'd0;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            band <= (fast ? trial : kept) | (5'd1 << (bit_index - 3'd1));
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
