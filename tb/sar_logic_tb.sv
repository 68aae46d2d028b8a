// SAR controller self-check

`timescale 1ns / 1ps

module sar_logic_tb;

    localparam real HALF_PERIOD = 16.667;
    localparam real CHECK_DELAY = 8.0;

    `include "sar_logic_dut.svh"

    initial begin
        rst_n = 1'b1;
        comp = 1'b0;
    end

    // Inputs in quarter LSB, the adc_dc order first
    int inputs[$];
    int errors = 0;
    int checks = 0;

    // Expected state
    int  step = 0;
    int  converted = 0;
    int  input_quarters = 0;
    int  expected_code = 0;
    int  last_code = 0;
    bit  running = 0;

    function automatic int ideal_code(int quarters);
        int code = quarters >>> 2;
        if (code < 0) return 0;
        if (code > 255) return 255;
        return code;
    endfunction

    function automatic int tap_code(logic [7:0] onehot);
        for (int t = 0; t < 8; t++)
            if (onehot[t]) return t;
        return 0;
    endfunction

    task automatic fail(string what);
        errors++;
        if (errors <= 20)
            $display("FAIL t=%0t step %0d input %0d: %s", $time, step, input_quarters, what);
    endtask

    // Check outputs that hold for the whole cycle
    task automatic check_cycle(bit high_half);
        logic [7:0] trial;
        int k;
        checks++;

        // Test for X with a reduction XOR, because $isunknown on this
        // concatenation flagged known outputs under Icarus 13.
        if ((^{sample, top_en, ref_en, gnd_en, sub_en, tap_en, data, ready}) === 1'bx) begin
            fail($sformatf("unknown output: sample %b top %b ref %b gnd %b sub %b tap %b data %b ready %b", sample, top_en, ref_en, gnd_en, sub_en, tap_en, data, ready));
            return;
        end

        // Sampling rules
        if (sample) begin
            if (ref_en !== 5'd0 || gnd_en !== 5'd0 || sub_en !== 1'b0 || tap_en !== 8'd1)
                fail($sformatf("gate on while sampling: ref %b gnd %b sub %b tap %b",
                               ref_en, gnd_en, sub_en, tap_en));
        end else begin
            if (gnd_en !== ~ref_en) fail($sformatf("gnd_en %b is not ~ref_en %b", gnd_en, ref_en));
            if (sub_en !== 1'b1) fail("sub_en low during a trial");
            if (!$onehot(tap_en)) fail($sformatf("tap_en %b not one-hot", tap_en));
            if (top_en !== 1'b0) fail("top_en high during a trial");
        end

        if (!running) begin
            if (sample !== 1'b1 || top_en !== 1'b1 || ready !== 1'b0 || data !== 8'd0)
                fail("reset state wrong");
            return;
        end

        // Sequence
        case (step)
            0: begin
                if (sample !== 1'b1 || top_en !== 1'b1) fail("S0 not sampling");
                if (ready !== (converted > 0)) fail($sformatf("ready %b in S0", ready));
            end
            1: begin
                if (sample !== 1'b1) fail("S1 not sampling");
                if (top_en !== high_half) fail($sformatf("top_en %b in S1, high half %b", top_en, high_half));
                if (ready !== 1'b0) fail("ready longer than one cycle");
            end
            default: begin
                k = 9 - step;
                trial = (8'(expected_code) >> k << k) | (8'd1 << k);
                if (sample !== 1'b0) fail("sample high in a trial");
                if (ready !== 1'b0) fail("ready high in a trial");
                if ({ref_en, 3'(tap_code(tap_en))} !== trial)
                    fail($sformatf("B%0d trial %b, expected %b", k, {ref_en, 3'(tap_code(tap_en))}, trial));
                if (k > 2 && tap_en !== 8'd1) fail("tap not 0 during a cap trial");
            end
        endcase
        if (converted > 0 && data !== 8'(last_code))
            fail($sformatf("data %0d, expected %0d", data, last_code));
    endtask

    // Track the step at each rising edge
    always @(posedge clk) begin
        if (running) begin
            if (step == 9) begin
                last_code = expected_code;
                converted++;
            end
            step = (step + 1) % 10;
            if (step == 2) begin
                input_quarters = inputs[(converted) % inputs.size()];
                expected_code = ideal_code(input_quarters);
            end
        end
        #(CHECK_DELAY) check_cycle(1);
    end

    // Decide while clk is low, from the ideal DAC
    always @(negedge clk) begin
        comp = (32 * int'(ref_en) + 4 * tap_code(tap_en)) > input_quarters;
        #(CHECK_DELAY) check_cycle(0);
    end

    int adc_dc_codes[12] = '{128, 127, 252, 3, 223, 31, 192, 32, 159, 63, 100, 64};
    int total;

    initial begin

        // Build the input list
        foreach (adc_dc_codes[i]) inputs.push_back(4 * adc_dc_codes[i] + 2);
        inputs.push_back(0);
        inputs.push_back(-20);
        inputs.push_back(1023);
        inputs.push_back(1400);
        inputs.push_back(4 * 128);
        inputs.push_back(4 * 128 - 1);
        for (int c = 0; c < 256; c++) inputs.push_back(4 * c + 1 + (c % 3));
        total = inputs.size();

        // Hold reset over a few edges
        $display("reset for 3 cycles");
        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;
        running = 1;

        // Convert every input
        $display("converting %0d inputs", total);
        wait (converted == total);

        // Reset in the middle of a trial
        $display("reset during B4");
        wait (step == 5);
        #4 rst_n = 1'b0;
        running = 0;
        step = 0;
        converted = 0;
        #3 if (sample !== 1'b1 || top_en !== 1'b1 || ref_en !== 5'd0 || gnd_en !== 5'd0
               || sub_en !== 1'b0 || tap_en !== 8'd1 || data !== 8'd0 || ready !== 1'b0)
            fail("asynchronous reset did not restore S0");
        repeat (2) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;
        running = 1;
        wait (converted == 3);

        $display("%0d checks, %0d conversions, %0d errors", checks, total + 3, errors);
        if (errors != 0) $fatal(1, "FAIL");
        $display("PASS");
        $finish;
    end

    // Bound the run
    initial begin
        #(2 * HALF_PERIOD * 10 * 300);
        $fatal(1, "FAIL timeout");
    end

endmodule
