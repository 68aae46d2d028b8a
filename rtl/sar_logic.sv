// SAR controller

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       sample,
    output logic       top_en,
    output logic [4:0] ref_en,
    output logic [4:0] gnd_en,
    output logic       sub_en,
    output logic [7:0] tap_en,
    output logic [7:0] data,
    output logic       ready
);

    // Hold the code in the switch enables
    // ref_en holds bits 7 to 3 and the one-hot tap_en bits 2 to 0, so no register
    // keeps a copy. The bit on trial is the lowest one set.
    logic       in_s1;
    logic       released;
    logic       last_trial;
    logic       converting_next;
    logic [4:0] below_clear;
    logic [5:0] trial;
    logic [4:0] ref_next;
    logic [7:0] tap_next;
    logic       tap_clk;
    logic       data_clk;

    // Find B0, the only trial on an odd tap
    assign last_trial = tap_en[1] | tap_en[3] | tap_en[5] | tap_en[7];

    // Find the capacitor bit on trial
    // Bit j is on trial when it is set and every code bit under it is 0. gnd_en
    // stands in for ~ref_en, which it equals while converting, and while sampling
    // no bit is set. S1 stands above bit 7, so B7 follows it.
    assign below_clear = {below_clear[3:0] & gnd_en[3:0], tap_en[0]};
    assign trial = {in_s1, ref_en & below_clear};

    // Resolve the trial bit and set the next
    assign ref_next = last_trial ? 5'd0 : trial[5:1] | (ref_en & ~(trial[4:0] & {5{comp}}));

    // Step the tap
    // The tap clock runs only from B3 to B0, so each next tap is written for those
    // four cycles alone.
    assign tap_next = {tap_en[6] && !comp, tap_en[4] && !comp, tap_en[6] && comp, tap_en[0],
                       tap_en[2] && !comp, tap_en[4] && comp, tap_en[2] && comp, last_trial};

    // Convert from the end of S1 to the end of B0
    assign converting_next = in_s1 || (sub_en && !last_trial);

    // Gate the clocks of the tap and the result
    // The tap moves only at the ends of B3 to B0, the only cycles with ref_en[0]
    // set or a tap other than 0. Each gate latches its enable while clk is low.
    clock_gate tap_gate (.clk, .enable(ref_en[0] || !tap_en[0]), .gated_clk(tap_clk));
    clock_gate data_gate (.clk, .enable(last_trial), .gated_clk(data_clk));

    // Register the sequence
    // sample and sub_en are the two outputs of one flip-flop.
    complement_flop converting (.clk, .rst_n, .d(converting_next), .q(sub_en), .q_n(sample));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_s1  <= 1'b0;
            ref_en <= 5'd0;
            gnd_en <= 5'd0;
            ready  <= 1'b0;
        end else begin
            in_s1  <= sample && !in_s1;
            ref_en <= ref_next;
            gnd_en <= converting_next ? ~ref_next : 5'd0;
            ready  <= last_trial;
        end
    end

    always_ff @(posedge tap_clk or negedge rst_n) begin
        if (!rst_n)
            tap_en <= 8'd1;
        else
            tap_en <= tap_next;
    end

    // Load the result at the end of B0
    always_ff @(posedge data_clk or negedge rst_n) begin
        if (!rst_n)
            data <= 8'd0;
        else
            data <= {ref_en, tap_en[5] | tap_en[7], tap_en[3] | tap_en[7], !comp};
    end

    // Release the top plate
    // The falling-edge flop opens the top-plate switch half a cycle before the
    // bottom plates leave the input. Its AND with sample is the one gated enable.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            released <= 1'b0;
        else
            released <= in_s1;
    end

    assign top_en = sample && !released;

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
