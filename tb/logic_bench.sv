// SAR logic bench on the model

`timescale 1ns / 1ps

module logic_bench;

    localparam real HALF_PERIOD = 16.667;
    localparam real CHECK_DELAY = 8.0;
    localparam real EDGE_MARGIN = 0.01;
    localparam int  PRINTED_FAILURES = 20;
    localparam int  RESET_CONVERSIONS = 3;
    localparam int  CALIBRATION_CYCLES = 128;
    localparam int  FULL_SCALE = 63;

    `include "sar_adc_model_dut.svh"

    // Inputs in volts, the adc_dc order first
    int  adc_dc_codes[12] = '{128, 127, 252, 3, 223, 31, 192, 32, 159, 63, 100, 64};
    int  edge_codes[17] = '{0, 1, 3, 4, 7, 8, 31, 32, 63, 64, 127, 128, 191, 192, 252, 254, 255};

    // Comparator offsets to calibrate out, in LSB at the input
    // The trim spans about +-2.8 LSB, so the last four end at full scale.
    real offsets[12] = '{0.31, -0.29, 0.0, 1.07, -1.73, 2.51, -2.64, 0.02, 3.4, -3.4, 6.0, -6.0};
    real inputs[$];
    real vref;
    real lsb;

    int failures = 0;
    int checks = 0;
    int cycles = 0;

    // Expected state
    int         step = 0;
    int         converted = 0;
    int         expected_code = 0;
    int         last_code = 0;
    real        last_vin = 0.0;
    logic [7:0] data_at_ready = 8'd0;
    bit         running = 0;

    // Calibration state
    bit         calibrating = 0;
    bit         codes_checked = 1;
    realtime    released_at = 0;
    realtime    top_en_fell_at = 0;
    realtime    rose_at = 0;
    realtime    last_step_end = 0;
    int         calibration_strobes = 0;

    function automatic int ideal_code(real voltage);
        real position = $floor(256.0 * voltage / vref);
        if (position < 0.0) return 0;
        if (position > 255.0) return 255;
        return int'(position);
    endfunction

    function automatic int tap_code(logic [7:0] onehot);
        for (int t = 0; t < 8; t++)
            if (onehot[t]) return t;
        return 0;
    endfunction

    task automatic fail(string what);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL t=%0t step %0d vin %.6f V: %s", $time, step, vin, what);
    endtask

    task automatic apply_input(int index);
        vin = inputs[index % inputs.size()];
        expected_code = ideal_code(vin);
    endtask

    // Check the outputs that hold for the whole phase
    task automatic check_cycle(bit high_half);
        logic [7:0] trial;
        int k;
        checks++;

        // Test for X with a reduction XOR, because $isunknown on this
        // concatenation flagged known outputs under Icarus 13.
        if ((^{sample, top_en, strobe_hold, ref_en, gnd_en, sub_en, tap_en, trim, data, ready, comp}) === 1'bx) begin
            fail($sformatf("unknown output: sample %b top %b hold %b ref %b gnd %b sub %b tap %b trim %b data %b ready %b comp %b",
                           sample, top_en, strobe_hold, ref_en, gnd_en, sub_en, tap_en, trim, data, ready, comp));
            return;
        end

        // Trim and strobe outside calibration
        if (calibrate === 1'b0 && trim !== 7'd0)
            fail($sformatf("trim %b with calibrate low", trim));
        if (!calibrating && strobe_hold !== sample)
            fail($sformatf("strobe_hold %b differs from sample %b outside calibration", strobe_hold, sample));
        if (top_en && !strobe_hold)
            fail("top_en high while the comparator may strobe");

        // Switch states
        if (!$onehot(tap_en))
            fail($sformatf("tap_en %b not one-hot", tap_en));
        if (sample) begin
            if (ref_en !== 5'd0) fail($sformatf("vref gates %b on while sampling", ref_en));
            if (gnd_en !== 5'd0) fail($sformatf("vss gates %b on while sampling", gnd_en));
            if (sub_en !== 1'b0) fail("sub gate on while sampling");
            if (tap_en !== 8'd1) fail($sformatf("tap_en %b, not tap 0, while sampling", tap_en));
        end else begin
            if (gnd_en !== ~ref_en) fail($sformatf("gnd_en %b is not ~ref_en %b", gnd_en, ref_en));
            if (sub_en !== 1'b1) fail("sub_en low during a trial");
            if (top_en !== 1'b0) fail("top_en high while sample is 0");
        end

        // Calibration steps
        // Each step releases the plates with the bottom plates on the input, so
        // sample stays high and the sequence is checked at the edges below.
        if (calibrating) begin
            if (sample !== 1'b1) fail("sample low while calibrating");
            return;
        end

        // Conversions after a trim at full scale keep part of the offset
        if (!codes_checked)
            return;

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

        // Code once a conversion, then held
        if (converted > 0) begin
            if (step == 0 && high_half) begin
                if (data !== 8'(last_code))
                    fail($sformatf("code %0d for %.6f V, expected %0d", data, last_vin, last_code));
                data_at_ready = data;
            end else if (data !== data_at_ready) begin
                fail($sformatf("data changed to %0d outside the B0 edge", data));
            end
        end
    endtask

    // Check the release and the strobe at their edges
    // The plates are released only at a falling clock edge with the strobe held,
    // restored only while clk is high, and the comparator is strobed only on
    // released plates a full cycle or more after the release.
    always @(negedge top_en)
        if (rst_n === 1'b1) begin
            top_en_fell_at = $realtime;
            if (clk !== 1'b0) fail("top_en fell away from a falling clock edge");
            if (strobe_hold !== 1'b1) fail("top_en fell with the strobe free");
        end

    always @(posedge top_en)
        if (rst_n === 1'b1 && clk !== 1'b1)
            fail("top_en rose while clk is low");

    always @(negedge clk)
        if (rst_n === 1'b1 && strobe_hold === 1'b0) begin
            if (top_en !== 1'b0) fail("strobe with the plates on vcm");
            if ($realtime - top_en_fell_at < 2 * HALF_PERIOD - 0.1)
                fail($sformatf("strobe %.1f ns after the release", $realtime - top_en_fell_at));
            if (calibrating) calibration_strobes++;
        end

    // Let the trim move only at the rising edge that ends a step
    always @(posedge clk)
        rose_at = $realtime;

    always @(trim)
        if (rst_n === 1'b1) begin
            #0.1;
            if (!calibrating)
                fail($sformatf("trim moved to %b outside calibration", trim));
            else if ($realtime - 0.1 - rose_at > 0.01 || top_en !== 1'b1 || strobe_hold !== 1'b1)
                fail($sformatf("trim moved %.3f ns after a rising edge, top_en %b, strobe_hold %b",
                               $realtime - 0.1 - rose_at, top_en, strobe_hold));
        end

    // Note the end of each calibration step
    always @(posedge strobe_hold)
        if (calibrating && rst_n === 1'b1)
            last_step_end = $realtime;

    // Track the step at each rising edge
    always @(posedge clk) begin
        cycles++;
        #0.1;
        if (calibrating && sample === 1'b0)
            end_calibration();
        if (running) begin
            if (step == 9) begin
                last_code = expected_code;
                last_vin = vin;
                converted++;
            end
            step = (step + 1) % 10;
            if (step == 0)
                apply_input(converted);
        end
        #(CHECK_DELAY - 0.1) check_cycle(1);
    end

    always @(negedge clk)
        #(CHECK_DELAY) check_cycle(0);

    // Offset that a trim code adds at the comparator
    function automatic real trim_shift(logic [6:0] code);
        real sum = 0.0;
        for (int k = 0; k < 6; k++)
            if (code[k]) sum += model.trim_weight[k];
        return code[6] ? -sum : sum;
    endfunction

    // Check the calibration result as the first conversion starts
    // With the noise off and an ideal release, the trim must cancel the offset to
    // within one code, or sit at full scale against an offset beyond its range.
    task automatic end_calibration();
        real offset = model.offset;
        real residue = offset + trim_shift(trim);
        real range = 0.0;
        calibrating = 0;
        for (int k = 0; k < 6; k++) range += model.trim_weight[k];
        if ((last_step_end - released_at) / (2 * HALF_PERIOD) > CALIBRATION_CYCLES)
            fail($sformatf("calibration ended %.1f cycles after the reset release",
                           (last_step_end - released_at) / (2 * HALF_PERIOD)));
        if (calibration_strobes == 0)
            fail("no calibration step");
        if (offset > range || -offset > range) begin
            if (trim !== {offset > 0.0, 6'(FULL_SCALE)})
                fail($sformatf("trim %b against an offset of %.3f LSB beyond the range", trim, offset / lsb_at_comparator()));
        end else if (residue > model.trim_weight[0] * 1.001 || -residue > model.trim_weight[0] * 1.001) begin
            fail($sformatf("trim %b leaves %.3f LSB of an offset of %.3f LSB", trim,
                           residue / lsb_at_comparator(), offset / lsb_at_comparator()));
        end
        $display("calibrated in %0d steps and %.1f cycles to trim %s%0d, %.3f LSB left of %.3f LSB",
                 calibration_strobes, (last_step_end - released_at) / (2 * HALF_PERIOD),
                 trim[6] ? "-" : "+", trim[5:0], residue / lsb_at_comparator(), offset / lsb_at_comparator());

        // Follow the first conversion from B7 on
        // The step counter moves on to B7 at this same edge.
        step = 1;
        converted = 0;
        running = codes_checked;
    endtask

    function automatic real lsb_at_comparator();
        return (1.0 - model.alpha) * model.attenuation * lsb;
    endfunction

    // Calibrate on an offset from reset, then convert the adc_dc inputs
    task automatic calibrate_on(real offset_lsb);
        rst_n = 1'b0;
        running = 0;
        calibrating = 0;
        model.offset = offset_lsb * lsb_at_comparator();
        calibrate = 1'b1;
        calibration_strobes = 0;
        codes_checked = offset_lsb < 2.8 && offset_lsb > -2.8;
        apply_input(0);
        repeat (2) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;
        released_at = $realtime;
        calibrating = 1;
        wait (!calibrating);
        if (codes_checked)
            convert($size(adc_dc_codes));
        else
            repeat (20) @(posedge clk);
    endtask

    // Wait for a number of conversions, or count a stall
    task automatic convert(int conversions);
        int limit = cycles + 10 * conversions + 20;
        while (converted < conversions && cycles < limit)
            @(posedge clk);
        if (converted < conversions)
            fail($sformatf("%0d of %0d conversions done in %0d cycles", converted, conversions,
                           10 * conversions + 20));
    endtask

    initial begin
        string parameter_path;

        // Load the ideal model
        if (!$value$plusargs("parameters=%s", parameter_path))
            $fatal(1, "logic bench: +parameters=FILE is missing");
        model.read_parameters(parameter_path);
        model.set_noise(0, 1);
        vref = model.vref;
        lsb = vref / 256.0;

        // Build the input list
        foreach (adc_dc_codes[i])
            inputs.push_back((adc_dc_codes[i] + 0.5) * lsb);
        for (int code = 0; code < 256; code++)
            inputs.push_back((code + 0.5) * lsb);
        foreach (edge_codes[i]) begin
            inputs.push_back((edge_codes[i] + EDGE_MARGIN) * lsb);
            inputs.push_back((edge_codes[i] + 1.0 - EDGE_MARGIN) * lsb);
        end
        inputs.push_back(-0.4);
        inputs.push_back(-EDGE_MARGIN * lsb);
        inputs.push_back(vref);
        inputs.push_back(vref + EDGE_MARGIN * lsb);
        inputs.push_back(1.2);

        // Hold reset over a few edges, calibrate low
        $display("reset for 3 cycles");
        calibrate = 1'b0;
        apply_input(0);
        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;
        running = 1;

        // Convert every input
        $display("converting %0d inputs", inputs.size());
        convert(inputs.size());

        // Reset in the middle of a trial
        $display("reset during B4, then %0d conversions", RESET_CONVERSIONS);
        wait (step == 5);
        #4 rst_n = 1'b0;
        running = 0;
        step = 0;
        converted = 0;
        apply_input(0);
        #3 if (sample !== 1'b1 || top_en !== 1'b1 || ref_en !== 5'd0 || gnd_en !== 5'd0
               || sub_en !== 1'b0 || tap_en !== 8'd1 || data !== 8'd0 || ready !== 1'b0)
            fail("asynchronous reset did not restore S0");
        repeat (2) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;
        running = 1;
        convert(RESET_CONVERSIONS);

        // Calibrate on each offset
        $display("calibrating on %0d offsets", $size(offsets));
        foreach (offsets[i])
            calibrate_on(offsets[i]);

        // Reset during calibration, then calibrate again
        $display("reset during calibration");
        rst_n = 1'b0;
        calibrating = 0;
        running = 0;
        model.offset = 0.9 * lsb_at_comparator();
        repeat (2) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;
        released_at = $realtime;
        calibrating = 1;
        repeat (40) @(posedge clk);
        #4 rst_n = 1'b0;
        calibrating = 0;
        #3 if (trim !== 7'd0 || sample !== 1'b1 || top_en !== 1'b1 || strobe_hold !== 1'b1)
            fail("reset during calibration did not restore S0 and trim zero");
        calibrate_on(0.9);

        // Leave calibration off again
        $display("reset with calibrate low after a calibration");
        rst_n = 1'b0;
        codes_checked = 1;
        running = 0;
        calibrate = 1'b0;
        model.offset = 0.0;
        step = 0;
        converted = 0;
        apply_input(0);
        repeat (2) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;
        running = 1;
        convert(RESET_CONVERSIONS);

        $display("%0d checks over %0d conversions with calibrate low, then %0d calibrations", checks,
                 inputs.size() + 2 * RESET_CONVERSIONS, $size(offsets) + 1);
        if (failures > PRINTED_FAILURES)
            $display("%0d failures not printed", failures - PRINTED_FAILURES);
        $display("failures = %0d", failures);
        $display("logic bench done");
        $finish;
    end

endmodule
