// Model run over an input list

`timescale 1ns / 1ps

module model_run;

    localparam real HALF_PERIOD = 1.0e9 / 30.0e6 / 2.0;
    localparam int  STALL_CYCLES = 20;
    localparam int  CALIBRATION_CYCLES = 128;

    `include "sar_adc_model_dut.svh"

    real    inputs[$];
    integer code_file;
    bit     running = 0;
    int     samples_taken = 0;
    int     readies = 0;
    int     last_readies = 0;

    // Read one input voltage a line
    task automatic read_inputs(input string path);
        integer file;
        int line_number = 0;
        string line, text;
        real value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model run: cannot open the input file '%s'", path);
        while ($fgets(line, file)) begin
            line_number++;
            text = "";
            if ($sscanf(line, "%s", text) <= 0)
                continue;
            model.read_number(line, $sformatf("%s:%0d", path, line_number), value);
            inputs.push_back(value);
        end
        $fclose(file);
        if (inputs.size() == 0)
            $fatal(1, "model run: no inputs in '%s'", path);
    endtask

    // Change the input once the input gates are off
    always @(negedge sample)
        if (running) begin
            samples_taken++;
            if (samples_taken <= inputs.size())
                vin = inputs[samples_taken - 1];
        end

    // Write each code after the warm-up conversion
    always @(posedge ready)
        if (running) begin
            @(negedge clk);
            readies++;
            if ($isunknown(data))
                $fatal(1, "model run: unknown code %b after %0d conversions", data, readies - 1);
            if (readies > 1)
                $fdisplay(code_file, "%0d", data);
            if (readies > inputs.size()) begin
                $fclose(code_file);
                if (model.strobe_file != 0)
                    $fclose(model.strobe_file);
                $display("model run done: %0d conversions", inputs.size());
                $finish;
            end
        end

    // Report the trim once calibration ends
    // The controller's own calibrating flag marks the end, and the code is read at
    // the next falling edge, after the rising edge that wrote it.
    always @(negedge model.controller.calibrating)
        if (running) begin
            @(negedge clk);
            if ($isunknown(trim))
                $fatal(1, "model run: unknown trim %b after calibration", trim);
            $display("model run: calibrated in %0d steps, trim %0d (sign %0d, magnitude %0d)",
                     model.calibration_strobes, trim[6] ? -int'(trim[5:0]) : int'(trim[5:0]),
                     trim[6], trim[5:0]);
        end

    // Stop on a stalled controller
    // Calibration holds ready low for up to 128 cycles before the first conversion.
    always begin
        #(2 * HALF_PERIOD * STALL_CYCLES);
        if (running && readies == last_readies && model.controller.calibrating !== 1'b1)
            $fatal(1, "model run: no ready for %0d cycles after %0d conversions",
                   STALL_CYCLES, readies);
        last_readies = readies;
    end

    // Bound the calibration
    initial begin
        wait (running);
        #(2 * HALF_PERIOD * CALIBRATION_CYCLES);
        if (model.controller.calibrating !== 1'b0)
            $fatal(1, "model run: still calibrating %0d cycles after the reset release", CALIBRATION_CYCLES);
    end

    initial begin
        string parameter_path, input_path, code_path, strobe_path;
        integer seed;
        integer noise_flag;
        integer calibrate_flag;

        // Take the arguments
        seed = 0;
        if (!$value$plusargs("parameters=%s", parameter_path))
            $fatal(1, "model run: +parameters=FILE is missing");
        if (!$value$plusargs("inputs=%s", input_path))
            $fatal(1, "model run: +inputs=FILE is missing");
        if (!$value$plusargs("codes=%s", code_path))
            $fatal(1, "model run: +codes=FILE is missing");
        if (!$value$plusargs("noise=%d", noise_flag) || (noise_flag != 0 && noise_flag != 1))
            $fatal(1, "model run: +noise=0 or +noise=1 is missing");
        if (noise_flag == 1 && !$value$plusargs("seed=%d", seed))
            $fatal(1, "model run: +seed=N is missing");
        if (!$value$plusargs("calibrate=%d", calibrate_flag) || (calibrate_flag != 0 && calibrate_flag != 1))
            $fatal(1, "model run: +calibrate=0 or +calibrate=1 is missing");

        // Load the model and the inputs
        model.read_parameters(parameter_path);
        model.set_noise(noise_flag, seed);
        read_inputs(input_path);
        code_file = $fopen(code_path, "w");
        if (code_file == 0)
            $fatal(1, "model run: cannot write '%s'", code_path);

        // Open the strobe log where asked
        // Each strobe writes its trial and the comparator input, the warm-up conversion included.
        if ($value$plusargs("strobes=%s", strobe_path)) begin
            model.strobe_file = $fopen(strobe_path, "w");
            if (model.strobe_file == 0)
                $fatal(1, "model run: cannot write '%s'", strobe_path);
        end
        $display("model run: converting %0d inputs", inputs.size());

        // Reset, calibrate where asked, then convert with a warm-up conversion first
        vin = inputs[0];
        calibrate = calibrate_flag[0];
        #1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;
        running = 1;
    end

endmodule
