// SAR controller

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       calibrate,
    input  logic       comp,
    output logic       sample,
    output logic       top_en,
    output logic       strobe_hold,
    output logic [4:0] ref_en,
    output logic [4:0] gnd_en,
    output logic       sub_en,
    output logic [7:0] tap_en,
    output logic [6:0] trim,
    output logic [7:0] data,
    output logic       ready
);

    // Hold the code in the switch enables
    // ref_en holds bits 7 to 3 and the one-hot tap_en bits 2 to 0, so no register
    // keeps a copy. The bit on trial is the lowest one set.
    logic       in_s1;
    logic       start_trials;
    logic       released;
    logic       last_trial;
    logic       converting_next;
    logic [4:0] below_clear;
    logic [5:0] trial;
    logic [4:0] ref_next;
    logic [7:0] tap_next;
    logic       tap_clk;
    logic       data_clk;
    logic [7:0] data_next;

    // Calibration state
    // The step count and the low half of the vote count live in data, which holds
    // no result until the first conversion ends.
    logic       calibrating;
    logic       calibrating_next;
    logic       decision;
    logic       step_end;
    logic       trim_clk;
    logic [5:0] step;
    logic [5:0] step_next;
    logic [1:0] votes_high;
    logic [3:0] votes;
    logic [3:0] votes_next;
    logic [3:0] vote_carry;
    logic       votes_full;
    logic       coarse;
    logic       fast;
    logic       last_step;
    logic       raise;
    logic       move;
    logic       wrap;
    logic [5:0] magnitude;
    logic [5:0] clear_to;
    logic [5:0] forced;
    logic [6:0] carry;
    logic [5:0] toggle;

    // Find B0, the only trial on an odd tap
    assign last_trial = tap_en[1] | tap_en[3] | tap_en[5] | tap_en[7];

    // Start the trials after S1, never after a calibration step
    assign start_trials = in_s1 && !calibrating;

    // Find the capacitor bit on trial
    // Bit j is on trial when it is set and every code bit under it is 0. gnd_en
    // stands in for ~ref_en, which it equals while converting, and while sampling
    // no bit is set. S1 stands above bit 7, so B7 follows it.
    assign below_clear = {below_clear[3:0] & gnd_en[3:0], tap_en[0]};
    assign trial = {start_trials, ref_en & below_clear};

    // Resolve the trial bit and set the next
    assign ref_next = last_trial ? 5'd0 : trial[5:1] | (ref_en & ~(trial[4:0] & {5{comp}}));

    // Step the tap
    // The tap clock runs only from B3 to B0, so each next tap is written for those
    // four cycles alone.
    assign tap_next = {tap_en[6] && !comp, tap_en[4] && !comp, tap_en[6] && comp, tap_en[0],
                       tap_en[2] && !comp, tap_en[4] && comp, tap_en[2] && comp, last_trial};

    // Convert from the end of S1 to the end of B0
    assign converting_next = start_trials || (sub_en && !last_trial);

    // Pair the sampling cycles into calibration steps
    // While calibrating, in_s1 keeps toggling with sample held at 1. The top plates
    // are released in the cycle with in_s1 set, as in S1, and the comparator is
    // strobed in the next, whose rising edge ends the step.
    assign step_end = calibrating && !in_s1;
    assign strobe_hold = sample && !step_end;

    // Calibrate once after a reset release
    // calibrate is read only in the first S0 after the release, the one S0 with
    // ready low, because every later S0 follows a conversion's ready. The trim
    // then holds until the next reset.
    assign calibrating_next = calibrating ? !(step_end && last_step)
                                          : calibrate && sample && !in_s1 && !ready;

    // Gate the clocks of the tap, the result and the trim
    // The tap moves only at the ends of B3 to B0, the only cycles with ref_en[0]
    // set or a tap other than 0. Each gate latches its enable while clk is low.
    clock_gate tap_gate (.clk, .enable(ref_en[0] || !tap_en[0]), .gated_clk(tap_clk));
    clock_gate data_gate (.clk, .enable(last_trial || step_end), .gated_clk(data_clk));
    clock_gate trim_gate (.clk, .enable(step_end), .gated_clk(trim_clk));

    // Register the sequence
    // sample and sub_en are the two outputs of one flip-flop.
    complement_flop converting (.clk, .rst_n, .d(converting_next), .q(sub_en), .q_n(sample));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_s1       <= 1'b0;
            calibrating <= 1'b0;
            ref_en      <= 5'd0;
            gnd_en      <= 5'd0;
            ready       <= 1'b0;
        end else begin
            in_s1       <= sample && !in_s1;
            calibrating <= calibrating_next;
            ref_en      <= ref_next;
            gnd_en      <= converting_next ? ~ref_next : 5'd0;
            ready       <= last_trial;
        end
    end

    always_ff @(posedge tap_clk or negedge rst_n) begin
        if (!rst_n)
            tap_en <= 8'd1;
        else
            tap_en <= tap_next;
    end

    // Buffer comp for the trim search
    // The search reads comp in about ten gates, and the buffer keeps that load off
    // the comparator's output, which the conversion's decision time is measured on.
    buffer decision_buffer (.in(comp), .out(decision));

    // Count the calibration steps
    // Step 0 takes the sign at trim zero, steps 1 to 5 the magnitude from 32 down by
    // halves, steps 6 to 15 follow the comparator by one code a step, and steps 16
    // to 62 move one code only after eight net votes, so the noise averages down.
    assign step = data[7:2];
    assign step_next = step + 6'd1;
    assign coarse = step < 6'd6;
    assign fast = step < 6'd16;
    assign last_step = step == 6'd62;

    // Count the votes
    // votes is a two's complement count of comp, cleared at each move. The trim moves
    // up on the vote that would take it past +7 and down on the vote past -8. The two
    // thresholds differ by one vote, which shifts the result by far less than a step.
    assign votes = {votes_high, data[1:0]};
    assign vote_carry[0] = 1'b1;
    for (genvar j = 0; j < 3; j++)
        assign vote_carry[j + 1] = vote_carry[j] && (votes[j] == decision);
    assign votes_full = vote_carry[3] && (votes[3] != decision);
    assign votes_next = (fast || votes_full) ? 4'd0 : votes ^ vote_carry;

    // Step the trim magnitude
    // raise asks for a larger magnitude. The move adds or takes one code, or in a
    // coarse step half the lowest set bit, by forcing the carry through every bit
    // below that half. A carry out of the top is a saturation going up and the
    // zero crossing going down, where the sign flips and the magnitude stays 0
    // for one step. In step 0 the same crossing sets the sign from trim zero.
    assign magnitude = trim[5:0];
    assign raise = decision ^ trim[6];
    assign move = fast || votes_full;
    assign clear_to[0] = !magnitude[0];
    for (genvar j = 1; j < 6; j++)
        assign clear_to[j] = clear_to[j - 1] && !magnitude[j];
    assign forced = {1'b0, {5{coarse}} & clear_to[5:1]};
    assign carry[0] = move;
    for (genvar j = 0; j < 6; j++) begin
        assign toggle[j] = carry[j] && !forced[j];
        assign carry[j + 1] = carry[j] && (forced[j] || magnitude[j] == raise);
    end
    assign wrap = carry[6];

    // Load the result at the end of B0, or the counts at the end of each step
    // ref_en and the tap stay at 0 while calibrating, so only bit 0 needs a mux.
    assign data_next = {{step_next, votes_next[1]} & {7{calibrating}}, calibrating ? votes_next[0] : !comp}
                       | {ref_en, tap_en[5] | tap_en[7], tap_en[3] | tap_en[7], 1'b0};

    always_ff @(posedge data_clk or negedge rst_n) begin
        if (!rst_n)
            data <= 8'd0;
        else
            data <= data_next;
    end

    always_ff @(posedge trim_clk or negedge rst_n) begin
        if (!rst_n) begin
            trim       <= 7'd0;
            votes_high <= 2'd0;
        end else begin
            trim[6]    <= trim[6] ^ (wrap && !raise);
            trim[5:0]  <= (wrap && !coarse) ? magnitude : magnitude ^ toggle;
            votes_high <= votes_next[3:2];
        end
    end

    // Release the top plate
    // The falling-edge flop opens the top-plate switch half a cycle before the
    // bottom plates leave the input, and in each calibration step a cycle before
    // the strobe. Its AND with strobe_hold is the one gated enable.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            released <= 1'b0;
        else
            released <= in_s1;
    end

    assign top_en = strobe_hold && !released;

endmodule

// Kit cells with a behavioural body for simulation
// Synthesis defines SYNTHESIS and gets the kit cell itself. Icarus runs the body,
// which tests/test_kit_cells.py compares with the kit's own functional model.

// Clock gate
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 kit (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
    logic enable_held;

    always_latch
        if (!clk)
            enable_held <= enable;

    assign gated_clk = clk && enable_held;
`endif

endmodule

// Buffer
module buffer (
    input  logic in,
    output logic out
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__buf_1 kit (.A(in), .X(out));
`else
    assign out = in;
`endif

endmodule

// Flip-flop with both outputs
module complement_flop (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q,
    output logic q_n
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dfrbp_1 kit (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N(q_n));
`else
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= 1'b0;
        else
            q <= d;

    assign q_n = !q;
`endif

endmodule
