// Multiplier ratio calibration and its background tracker.
`timescale 1ps/1ps

module cal (
    input  logic       clk,     // REF
    input  logic       rst_n,
    input  logic       start,   // one-cycle pulse, starts both searches
    input  logic       track,   // LOCK and TRACK_EN
    input  logic       cmpout,
    output logic [4:0] ncode,   // the loop's multiplier
    output logic [4:0] rcode,   // the replica bank in the ramp
    output logic       calsel,
    output logic       chop,
    output logic       cmpen,   // calramp clocks the comparator with it
    output logic       done,
    output logic       fail
);

    localparam logic [1:0] IDLE = 2'd0, SEARCH = 2'd1, CHECK = 2'd2;
    localparam logic [4:0] NOMINAL = 5'd12;
    localparam logic [4:0] FIRST_PROBE = 5'd15;
    localparam logic [6:0] SLOT_END = 7'd127;
    localparam logic [6:0] MAJORITY = 7'd64;

    // The ramp takes a new code or input swap in the period that follows the change, and the
    // comparator reads it on REF's next falling edge. The first decision sampled after a
    // change is therefore from the old setting and is dropped.

    // SEARCH STATE
    logic [1:0] state;
    logic       bank;               // 0 loop multiplier, 1 replica
    logic       phase;              // 0 direct, 1 swapped
    logic [2:0] bit_index;
    logic [4:0] end_code;           // first code that reads low, so far
    logic       settled;

    // RESULTS
    logic [4:0] loop_direct, loop_swapped, replica_direct, replica_swapped;
    logic       loop_direct_out, loop_swapped_out, replica_direct_out;

    // TRACKER STATE
    logic       tracking;
    logic [1:0] slot;               // {swapped, probe at the end code}
    logic [6:0] slot_cycle;
    logic [6:0] votes;
    logic       low_below;
    logic [4:0] track_direct, track_swapped;
    logic       frame_done;

    // DECISION
    // A decision says the code must rise when the ramp reads above VR. The swap inverts it.
    logic raise;
    assign raise = cmpout ^ chop;

    // SEARCH STEP
    // VR carries half a code of offset upward, so the first code that reads low is the
    // nearest one. Each step probes trial - 1, and a raise there puts it at trial or above.
    logic [4:0] trial, kept, next_probe;
    logic       deciding, last_step, to_check, finishing, outward;
    logic [4:0] result;

    assign trial = end_code | (5'd1 << bit_index);
    assign kept = raise ? trial : end_code;
    assign next_probe = kept + (5'd1 << (bit_index - 3'd1)) - 5'd1;
    assign deciding = (state == SEARCH || state == CHECK) && settled;
    assign last_step = state == SEARCH && bit_index == 3'd0;

    // Code 31 is never probed by the five steps, so one more decision tells whether it
    // still points up. Code 0 is probed by the last step whenever the search ends there.
    assign to_check = last_step && raise && trial == 5'd31;
    assign finishing = deciding && ((last_step && !to_check) || state == CHECK);
    assign result = (state == CHECK) ? 5'd31 : kept;
    assign outward = (state == CHECK) ? raise : (!raise && end_code == 5'd0);

    // TRACKER TARGET
    // Half the sum of the tracked replica codes, plus the difference of the two banks' sums,
    // rounded up and clamped, as the calibration's own mean.
    logic signed [8:0] target_sum;
    logic [4:0] target;
    logic       track_ok;
    logic [6:0] slot_votes;
    logic       slot_raise;
    logic [4:0] probe_direct_below, probe_swapped_below;

    assign target_sum = $signed({4'd0, track_direct}) + $signed({4'd0, track_swapped})
                        + $signed({4'd0, loop_direct}) + $signed({4'd0, loop_swapped})
                        - $signed({4'd0, replica_direct}) - $signed({4'd0, replica_swapped}) + 9'sd1;
    assign target = (target_sum < 9'sd0) ? 5'd0 : (target_sum > 9'sd63) ? 5'd31 : target_sum[5:1];
    assign track_ok = track && done && !fail;
    assign slot_votes = votes + {6'd0, raise};
    assign slot_raise = slot_votes >= MAJORITY;
    assign probe_direct_below = (track_direct == 5'd0) ? 5'd0 : track_direct - 5'd1;
    assign probe_swapped_below = (track_swapped == 5'd0) ? 5'd0 : track_swapped - 5'd1;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            bank <= 1'b0;
            phase <= 1'b0;
            bit_index <= 3'd4;
            end_code <= 5'd0;
            settled <= 1'b0;
            loop_direct <= NOMINAL;
            loop_swapped <= NOMINAL;
            replica_direct <= NOMINAL;
            replica_swapped <= NOMINAL;
            loop_direct_out <= 1'b0;
            loop_swapped_out <= 1'b0;
            replica_direct_out <= 1'b0;
            ncode <= NOMINAL;
            rcode <= NOMINAL;
            calsel <= 1'b0;
            chop <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            tracking <= 1'b0;
            slot <= 2'd0;
            slot_cycle <= 7'd0;
            votes <= 7'd0;
            low_below <= 1'b0;
            track_direct <= NOMINAL;
            track_swapped <= NOMINAL;
            frame_done <= 1'b0;
        end else if (start) begin
            state <= SEARCH;
            bank <= 1'b0;
            phase <= 1'b0;
            bit_index <= 3'd4;
            end_code <= 5'd0;
            settled <= 1'b0;
            ncode <= FIRST_PROBE;
            rcode <= FIRST_PROBE;
            calsel <= 1'b1;
            chop <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            tracking <= 1'b0;
            frame_done <= 1'b0;
        end else if (state != IDLE) begin

            // BINARY SEARCH
            if (!settled) begin
                settled <= 1'b1;
            end else if (to_check) begin
                state <= CHECK;
                end_code <= 5'd31;
                if (!bank)
                    ncode <= 5'd31;
                rcode <= 5'd31;
                settled <= 1'b0;
            end else if (!finishing) begin
                end_code <= kept;
                bit_index <= bit_index - 3'd1;
                if (!bank)
                    ncode <= next_probe;
                rcode <= next_probe;
                settled <= 1'b0;
            end else begin

                // SEARCH RESULT
                state <= SEARCH;
                bit_index <= 3'd4;
                end_code <= 5'd0;
                settled <= 1'b0;
                rcode <= FIRST_PROBE;
                phase <= !phase;
                chop <= !phase;
                case ({bank, phase})
                    2'b00: begin
                        loop_direct <= result;
                        loop_direct_out <= outward;
                        ncode <= FIRST_PROBE;
                    end
                    2'b01: begin
                        // the loop's code is final here, and only the replica's code moves on
                        loop_swapped <= result;
                        loop_swapped_out <= outward;
                        ncode <= mean_code(loop_direct, result);
                        bank <= 1'b1;
                        calsel <= 1'b0;
                    end
                    2'b10: begin
                        replica_direct <= result;
                        replica_direct_out <= outward;
                    end
                    default: begin
                        // Both searches of a bank ending outward means its range is used up
                        // (same end) or its decisions do not follow the code (opposite ends).
                        replica_swapped <= result;
                        track_direct <= replica_direct;
                        track_swapped <= result;
                        fail <= (loop_direct_out && loop_swapped_out) || (replica_direct_out && outward);
                        rcode <= mean_code(replica_direct, result);
                        done <= 1'b1;
                        state <= IDLE;
                    end
                endcase
            end

        end else begin

            // TRACKER
            // Four slots of 128 decisions: below the end code and at it, direct and then
            // swapped. An end code rises when it still reads raise, and falls when the code
            // below it reads low. The loop code then takes at most one step a frame.
            tracking <= track_ok;
            if (!track_ok || !tracking) begin
                slot <= 2'd0;
                slot_cycle <= 7'd0;
                votes <= 7'd0;
                chop <= 1'b0;
                rcode <= probe_direct_below;
                frame_done <= 1'b0;
            end else begin
                if (frame_done) begin
                    frame_done <= 1'b0;
                    if (target > ncode)
                        ncode <= ncode + 5'd1;
                    else if (target < ncode)
                        ncode <= ncode - 5'd1;
                end

                if (slot_cycle == 7'd0) begin
                    slot_cycle <= 7'd1;
                end else if (slot_cycle != SLOT_END) begin
                    slot_cycle <= slot_cycle + 7'd1;
                    votes <= slot_votes;
                end else begin
                    slot <= slot + 2'd1;
                    slot_cycle <= 7'd0;
                    votes <= 7'd0;
                    case (slot)
                        2'd0: begin
                            low_below <= !slot_raise && track_direct != 5'd0;
                            rcode <= track_direct;
                        end
                        2'd1: begin
                            track_direct <= step_code(track_direct, slot_raise, low_below);
                            chop <= 1'b1;
                            rcode <= probe_swapped_below;
                        end
                        2'd2: begin
                            low_below <= !slot_raise && track_swapped != 5'd0;
                            rcode <= track_swapped;
                        end
                        default: begin
                            track_swapped <= step_code(track_swapped, slot_raise, low_below);
                            chop <= 1'b0;
                            rcode <= probe_direct_below;
                            frame_done <= 1'b1;
                        end
                    endcase
                end
            end
        end
    end

    function automatic logic [4:0] mean_code(input logic [4:0] first, input logic [4:0] second);
        logic [5:0] sum;
        sum = {1'b0, first} + {1'b0, second} + 6'd1;
        return 5'(sum >> 1);
    endfunction

    function automatic logic [4:0] step_code(input logic [4:0] code, input logic raise_at, input logic low_under);
        if (raise_at && !low_under && code != 5'd31)
            return code + 5'd1;
        if (low_under && !raise_at && code != 5'd0)
            return code - 5'd1;
        return code;
    endfunction

    // COMPARATOR ENABLE
    // calramp gates its own copy of REF with this level, so the enable changes only on REF
    // rising, half a period away from the decision on REF falling.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmpen <= 1'b0;
        else
            cmpen <= start || state != IDLE || track_ok;
    end

endmodule
