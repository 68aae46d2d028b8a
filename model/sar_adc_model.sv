// SAR converter real-number model

`timescale 1ns / 1ps

module sar_adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       calibrate,
    input  real        vin,
    output logic       comp,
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

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real KELVIN = 273.15;
    localparam real CLOCK_PERIOD = 1.0 / 30.0e6;
    localparam int  NOISE_SCALE = 1000000;
    localparam int  PARAMETER_COUNT = 63;
    localparam int  TRIM_BITS = 6;
    localparam int  BEND_POINTS = 8;
    localparam int  BEND_KNOTS = BEND_POINTS + 1;
    localparam int  BEND_TABLE = 1024;

    // Block parameters
    real vref, vcm, temp;
    real c16, c8, c4, c2, c1, csub;
    real ctop, creplica;
    real alpha;
    real tap[8];
    real offset;
    real noise;
    real switch_error[8];
    real error_slope[8];
    real droop;
    real trim_weight[TRIM_BITS];
    real release_error;
    real release_slope;
    real bend_delta[BEND_POINTS];
    real bend_shift[BEND_POINTS];
    real bend_x[BEND_KNOTS];
    real bend_y[BEND_KNOTS];
    real bend_slope[BEND_KNOTS];
    real bend_table[BEND_TABLE + 1];
    real bend_step;

    // Names in the file
    string names[PARAMETER_COUNT] = '{
        "vref", "vcm", "temp",
        "c16", "c8", "c4", "c2", "c1", "csub", "ctop", "creplica", "alpha",
        "tap0", "tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "tap7",
        "offset", "noise",
        "error7", "error6", "error5", "error4", "error3", "error2", "error1", "error0",
        "slope7", "slope6", "slope5", "slope4", "slope3", "slope2", "slope1", "slope0",
        "droop",
        "bend_delta0", "bend_delta1", "bend_delta2", "bend_delta3",
        "bend_delta4", "bend_delta5", "bend_delta6", "bend_delta7",
        "bend0", "bend1", "bend2", "bend3", "bend4", "bend5", "bend6", "bend7",
        "trim_weight0", "trim_weight1", "trim_weight2", "trim_weight3", "trim_weight4", "trim_weight5",
        "release_error", "release_slope"
    };
    real values[PARAMETER_COUNT];
    int  lines_of[PARAMETER_COUNT];

    // Sampling network and DAC
    real c_array;
    real ref_charge[32];
    real sub_charge[256];
    real attenuation;
    real sigma_top;
    real sigma_replica;

    // Conversion state
    real  v_tracked = 0.0;
    real  v_held = 0.0;
    real  n_top = 0.0;
    real  n_replica = 0.0;
    real  v_dac = 0.0;
    real  delta = 0.0;
    real  diff = 0.0;
    real  trim_shift = 0.0;
    int   strobes = 0;
    int   calibration_strobes = 0;
    int   strobe_file = 0;
    bit   loaded = 0;
    bit   noise_on = 0;
    integer seed = 1;

    initial comp = 1'b0;

    sar_logic controller (
        .clk, .rst_n, .calibrate, .comp, .sample, .top_en, .strobe_hold, .ref_en, .gnd_en,
        .sub_en, .tap_en, .trim, .data, .ready
    );

    // Track the input on the bottom plates
    always @(vin or sample)
        if (sample === 1'b1)
            v_tracked = vin;

    // Hold the sample at the release
    // Both top plates take their kT/C noise here, once a conversion and once a
    // calibration step.
    always @(negedge top_en)
        if (sample === 1'b1) begin
            v_held = v_tracked;
            n_top = gaussian(sigma_top);
            n_replica = gaussian(sigma_replica);
            strobes = 0;
        end

    // Strobe the comparator while clk is low
    // strobe_hold keeps it idle through sampling and across every release, as in
    // the converter, and comp is registered by sar_logic at the next rising edge.
    always @(negedge clk)
        if (rst_n === 1'b1 && strobe_hold === 1'b0) begin
            if (sample === 1'b1)
                decide_calibration();
            else
                decide();
        end

    // Offset that the trim adds at the comparator input
    function automatic real trim_offset(logic [6:0] code);
        real sum = 0.0;
        if ($isunknown(code))
            $fatal(1, "model: trim %b is unknown at a strobe", code);
        for (int k = 0; k < TRIM_BITS; k++)
            if (code[k])
                sum += trim_weight[k];
        return code[6] ? -sum : sum;
    endfunction

    // Decide a calibration step
    // The bottom plates stay on the input, so the comparator sees both plates'
    // fresh kT/C noise and the release's own error at this input.
    task automatic decide_calibration();
        if (!loaded)
            $fatal(1, "model: strobe with no block parameters read");
        calibration_strobes++;
        trim_shift = trim_offset(trim);
        diff = n_top - n_replica + release_error + release_slope * v_held - trim_shift;
        comp = (diff + gaussian(noise) > offset);
    endtask

    task automatic decide();
        int k;
        if (!loaded)
            $fatal(1, "model: strobe with no block parameters read");
        strobes++;

        // Keep B0's switch error past the eighth strobe, so a broken sequence
        // still converts and its bench can count the failure.
        k = (strobes < 8) ? 8 - strobes : 0;

        // Charge equation of trial k
        v_dac = (ref_charge[ref_en] + sub_charge[tap_en]) / c_array;
        delta = attenuation * (v_dac - v_held);
        trim_shift = trim_offset(trim);
        diff = (1.0 - alpha) * delta + bend(delta)
               + n_top - n_replica
               + switch_error[k] + error_slope[k] * v_held
               + droop * strobes * CLOCK_PERIOD
               - trim_shift;

        // Log the comparator input where asked
        if (strobe_file != 0)
            $fdisplay(strobe_file, "%0d %.9e", k, diff);

        // Decide with the comparator noise, an estimate from .noise
        comp = (diff + gaussian(noise) > offset);
    endtask

    // Tabulate the bend through its points and (0, 0)
    // The comparator input leaves the charge equation once the input pair is steered, so the model
    // adds the shift measured at eight residues. A cubic joins the points, because straight lines
    // miss the bend between them by about 0.5 LSB. Each knot's slope is a harmonic mean of its two
    // secants, zero where they change sign, so the cubic never overshoots the points.
    task automatic tabulate_bends();
        real swap;
        real secant[BEND_KNOTS - 1];
        bend_x[0] = 0.0;
        bend_y[0] = 0.0;
        for (int j = 0; j < BEND_POINTS; j++) begin
            bend_x[j + 1] = bend_delta[j];
            bend_y[j + 1] = bend_shift[j];
        end

        // Sort the knots by residue
        for (int i = 0; i < BEND_KNOTS; i++)
            for (int j = 0; j < BEND_KNOTS - 1 - i; j++)
                if (bend_x[j] > bend_x[j + 1]) begin
                    swap = bend_x[j];
                    bend_x[j] = bend_x[j + 1];
                    bend_x[j + 1] = swap;
                    swap = bend_y[j];
                    bend_y[j] = bend_y[j + 1];
                    bend_y[j + 1] = swap;
                end
        for (int j = 0; j < BEND_KNOTS - 1; j++)
            if (!(bend_x[j] < bend_x[j + 1]))
                $fatal(1, "model: two bend points share the residue %g V", bend_x[j]);
        if (!(bend_x[0] < 0.0 && bend_x[BEND_KNOTS - 1] > 0.0))
            $fatal(1, "model: the bend points must hold residues of both signs");

        // Set the slope at each knot
        for (int j = 0; j < BEND_KNOTS - 1; j++)
            secant[j] = (bend_y[j + 1] - bend_y[j]) / (bend_x[j + 1] - bend_x[j]);
        bend_slope[0] = secant[0];
        bend_slope[BEND_KNOTS - 1] = secant[BEND_KNOTS - 2];
        for (int j = 1; j < BEND_KNOTS - 1; j++)
            if (secant[j - 1] * secant[j] <= 0.0)
                bend_slope[j] = 0.0;
            else
                bend_slope[j] = 3.0 * (secant[j - 1] + secant[j])
                                / ((2.0 * secant[j] + secant[j - 1]) / secant[j - 1]
                                   + (secant[j] + 2.0 * secant[j - 1]) / secant[j]);

        // Sample the cubic finely between the outer points
        // Every decision needs the bend, and the cubic itself slowed a model run by a fifth in Icarus.
        bend_step = (bend_x[BEND_KNOTS - 1] - bend_x[0]) / BEND_TABLE;
        for (int i = 0; i <= BEND_TABLE; i++)
            bend_table[i] = bend_cubic(bend_x[0] + i * bend_step);
    endtask

    // Shift of the comparator input at residue x
    // Past the outer points the bend carries on along their slopes.
    function real bend(input real x);
        real position;
        int i;
        if (x <= bend_x[0])
            return bend_y[0] + bend_slope[0] * (x - bend_x[0]);
        if (x >= bend_x[BEND_KNOTS - 1])
            return bend_y[BEND_KNOTS - 1] + bend_slope[BEND_KNOTS - 1] * (x - bend_x[BEND_KNOTS - 1]);
        position = (x - bend_x[0]) / bend_step;
        i = $rtoi(position);
        if (i >= BEND_TABLE)
            i = BEND_TABLE - 1;
        return bend_table[i] + (position - i) * (bend_table[i + 1] - bend_table[i]);
    endfunction

    // Cubic between the knots
    function automatic real bend_cubic(real x);
        real width, t, h00, h10, h01, h11;
        int j = 0;
        while (j < BEND_KNOTS - 2 && bend_x[j + 1] < x)
            j++;
        width = bend_x[j + 1] - bend_x[j];
        t = (x - bend_x[j]) / width;
        h00 = (1.0 + 2.0 * t) * (1.0 - t) ** 2;
        h10 = t * (1.0 - t) ** 2;
        h01 = t ** 2 * (3.0 - 2.0 * t);
        h11 = t ** 2 * (t - 1.0);
        return h00 * bend_y[j] + h10 * width * bend_slope[j] + h01 * bend_y[j + 1] + h11 * width * bend_slope[j + 1];
    endfunction

    function automatic int tap_index(logic [7:0] onehot);
        for (int t = 0; t < 8; t++)
            if (onehot[t] === 1'b1)
                return t;
        return 0;
    endfunction

    // Draw one seeded Gaussian sample
    function automatic real gaussian(real sigma);
        if (!noise_on)
            return 0.0;
        return $dist_normal(seed, 0, NOISE_SCALE) * sigma / NOISE_SCALE;
    endfunction

    // Switch the noise and set its seed
    task automatic set_noise(input bit enable, input integer seed_value);
        noise_on = enable;
        seed = seed_value;
        if (enable)
            $display("model: noise on, seed %0d", seed_value);
        else
            $display("model: noise off");
    endtask

    // Read one finite number, or stop with the place it came from
    // The trailing %s catches text after the number (1e-3x, 1,5), which a
    // plain %f would read in part.
    task automatic read_number(input string text, input string place, output real value);
        string extra = "";
        value = 0.0;
        if ($sscanf(text, "%f %s", value, extra) != 1)
            $fatal(1, "%s: '%s' is not a number", place, chomp(text));
        if (!(value - value == 0.0))
            $fatal(1, "%s: '%s' is not finite", place, chomp(text));
    endtask

    function automatic string chomp(string text);
        while (text.len() > 0 && (text[text.len() - 1] == "\n" || text[text.len() - 1] == "\015"))
            text = text.substr(0, text.len() - 2);
        return text;
    endfunction

    function automatic int index_of(string name);
        for (int i = 0; i < PARAMETER_COUNT; i++)
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    function automatic real value_of(string name);
        return values[index_of(name)];
    endfunction

    // Read the block-parameter file
    task automatic read_parameters(input string path);
        integer file;
        integer count;
        int line_number = 0;
        int index;
        int missing = 0;
        string line, name, text, extra, place;
        real value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open the parameter file '%s'", path);
        foreach (lines_of[i])
            lines_of[i] = 0;

        // Take one name and value a line
        while ($fgets(line, file)) begin
            line_number++;
            place = $sformatf("%s:%0d", path, line_number);
            name = "";
            text = "";
            extra = "";
            count = $sscanf(line, "%s %s %s", name, text, extra);
            if (count <= 0 || name[0] == "#")
                continue;
            if (count != 2)
                $fatal(1, "%s: expected a name and one value", place);
            index = index_of(name);
            if (index < 0)
                $fatal(1, "%s: unknown parameter '%s'", place, name);
            if (lines_of[index] != 0)
                $fatal(1, "%s: '%s' repeats line %0d", place, name, lines_of[index]);
            read_number(text, place, value);
            values[index] = value;
            lines_of[index] = line_number;
        end
        $fclose(file);

        // Require every name
        foreach (names[i])
            if (lines_of[i] == 0) begin
                $display("model: '%s' is missing from %s", names[i], path);
                missing++;
            end
        if (missing > 0)
            $fatal(1, "model: %s lacks %0d of %0d parameters", path, missing, PARAMETER_COUNT);

        // Copy into the model
        vref = value_of("vref");
        vcm = value_of("vcm");
        temp = value_of("temp");
        c16 = value_of("c16");
        c8 = value_of("c8");
        c4 = value_of("c4");
        c2 = value_of("c2");
        c1 = value_of("c1");
        csub = value_of("csub");
        ctop = value_of("ctop");
        creplica = value_of("creplica");
        alpha = value_of("alpha");
        offset = value_of("offset");
        noise = value_of("noise");
        droop = value_of("droop");
        for (int t = 0; t < 8; t++)
            tap[t] = value_of($sformatf("tap%0d", t));
        for (int k = 0; k < 8; k++) begin
            switch_error[k] = value_of($sformatf("error%0d", k));
            error_slope[k] = value_of($sformatf("slope%0d", k));
        end
        for (int j = 0; j < BEND_POINTS; j++) begin
            bend_delta[j] = value_of($sformatf("bend_delta%0d", j));
            bend_shift[j] = value_of($sformatf("bend%0d", j));
        end
        tabulate_bends();
        for (int k = 0; k < TRIM_BITS; k++)
            trim_weight[k] = value_of($sformatf("trim_weight%0d", k));
        release_error = value_of("release_error");
        release_slope = value_of("release_slope");

        // Check the physical ranges
        if (!(vref > 0.0))
            $fatal(1, "model: vref %g is not positive", vref);
        if (!(c16 > 0.0 && c8 > 0.0 && c4 > 0.0 && c2 > 0.0 && c1 > 0.0 && csub > 0.0))
            $fatal(1, "model: a group capacitance is not positive");
        if (!(ctop > 0.0 && creplica > 0.0))
            $fatal(1, "model: ctop %g or creplica %g is not positive", ctop, creplica);
        if (!(alpha < 1.0))
            $fatal(1, "model: alpha %g must be below 1", alpha);
        if (noise < 0.0)
            $fatal(1, "model: noise %g is negative", noise);
        for (int k = 0; k < TRIM_BITS; k++)
            if (!(trim_weight[k] > 0.0))
                $fatal(1, "model: trim_weight%0d %g is not positive", k, trim_weight[k]);
        if (!(temp > -KELVIN))
            $fatal(1, "model: temp %g C is below absolute zero", temp);

        // Derive the sampling network
        c_array = c16 + c8 + c4 + c2 + c1 + csub;
        attenuation = c_array / ctop;
        sigma_top = $sqrt(BOLTZMANN * (temp + KELVIN) / ctop);
        sigma_replica = $sqrt(BOLTZMANN * (temp + KELVIN) / creplica);

        // Tabulate the DAC charge for each enable pattern
        // A table lookup runs several times faster in Icarus than the sum over
        // the enable bits, and each draw of the linearity bench converts tens
        // of thousands of inputs.
        for (int bits = 0; bits < 32; bits++)
            ref_charge[bits] = vref * (c16 * bits[4] + c8 * bits[3] + c4 * bits[2]
                                       + c2 * bits[1] + c1 * bits[0]);
        for (int enables = 0; enables < 256; enables++)
            sub_charge[enables] = csub * tap[tap_index(8'(enables))];
        loaded = 1;

        $display("model: %0d parameters from %s, attenuation %.4f, alpha %.4f, offset %.3f mV",
                 PARAMETER_COUNT, path, attenuation, alpha, offset * 1e3);
        $display("model: noise estimates, rms: comparator %.1f uV (from .noise), kT/C of top %.1f uV and of top_replica %.1f uV, %.3f LSB at the input",
                 noise * 1e6, sigma_top * 1e6, sigma_replica * 1e6, input_noise() * 256.0 / vref);
    endtask

    // Total noise estimate referred to the input
    function automatic real input_noise();
        return $sqrt(sigma_top ** 2 + sigma_replica ** 2 + noise ** 2)
               / ((1.0 - alpha) * attenuation);
    endfunction

endmodule
