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

    // Step 0 is S0, step 1 is S1, steps 2 to 9 are B7 to B0
    localparam logic [3:0] STEP_S1 = 4'd1;
    localparam logic [3:0] STEP_B0 = 4'd9;

    logic [3:0] step;
    logic [2:0] tap_code;
    logic       released;

    logic [3:0] step_next;
    logic [7:0] code;
    logic [7:0] resolved;
    logic [7:0] code_next;
    logic       sample_next;
    logic [2:0] trial_bit;
    logic [2:0] next_trial_bit;

    // Pick the trial bits
    assign trial_bit = 3'(STEP_B0 - step);
    assign next_trial_bit = 3'(STEP_B0 - 4'd1 - step);
    assign code = {ref_en, tap_code};

    // Clear the trial bit when the DAC is above the input
    always_comb begin
        resolved = code;
        if (step > STEP_S1 && comp)
            resolved[trial_bit] = 1'b0;
    end

    // Advance the step and code
    always_comb begin
        step_next = (step == STEP_B0) ? 4'd0 : step + 4'd1;
        sample_next = (step == STEP_B0) || (step == 4'd0);

        code_next = resolved;
        if (step == STEP_B0)
            code_next = 8'd0;
        else if (step >= STEP_S1)
            code_next[next_trial_bit] = 1'b1;
    end

    // Register the enables and result
    // Keep every switch enable a flip-flop output, so that the array sees no glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step     <= 4'd0;
            sample   <= 1'b1;
            ref_en   <= 5'd0;
            tap_code <= 3'd0;
            gnd_en   <= 5'd0;
            sub_en   <= 1'b0;
            tap_en   <= 8'd1;
            data     <= 8'd0;
            ready    <= 1'b0;
        end else begin
            step     <= step_next;
            sample   <= sample_next;
            ref_en   <= code_next[7:3];
            tap_code <= code_next[2:0];
            gnd_en   <= sample_next ? 5'd0 : ~code_next[7:3];
            sub_en   <= !sample_next;
            tap_en   <= 8'd1 << code_next[2:0];
            if (step == STEP_B0)
                data <= resolved;
            ready    <= (step == STEP_B0);
        end
    end

    // Release the top plate
    // The falling-edge flop opens the top-plate switch half a cycle before the
    // bottom plates leave the input. Its AND with sample is the one gated enable.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            released <= 1'b0;
        else
            released <= (step == STEP_S1);
    end

    assign top_en = sample && !released;

endmodule
