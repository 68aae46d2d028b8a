// SAR controller reset test

`timescale 1ns / 1ps

module sar_logic_reset_tb;

    localparam real HALF_PERIOD = 16.667;
    localparam int  OUTPUT_BITS = 38;
    localparam int  CONVERSIONS = 4;
    localparam int  CALIBRATION_CYCLES = 128;

    // rst_n, calibrate and comp start unknown
    `include "sar_logic_dut.svh"

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    int checks = 0;
    int unknown_before_reset = 0;
    bit checking = 0;

    assign outputs = {sample, top_en, strobe_hold, ref_en, gnd_en, sub_en, tap_en, trim, data, ready};

    // Test each bit on its own, because $isunknown on a wide concatenation
    // flagged known bits under Icarus 13.
    function automatic int count_unknown(logic [OUTPUT_BITS-1:0] value);
        int count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (value[i] === 1'bx || value[i] === 1'bz) count++;
        return count;
    endfunction

    task automatic check_outputs(string where);
        checks++;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                if (!unknown_seen[i])
                    $display("unknown output bit %0d (%b) %s at %0t", i, outputs[i], where, $time);
                unknown_seen[i] = 1'b1;
            end
    endtask

    // Check both clock phases once reset is in
    always @(posedge clk) if (checking) #8 check_outputs("after a rising edge");
    always @(negedge clk) if (checking) #8 check_outputs("after a falling edge");

    // Answer each cycle from a fixed pattern
    // The pattern is 16 cycles long against a 10-cycle conversion, so each
    // conversion gets a different code.
    logic [15:0] pattern = 16'b1011_0010_1011_0010;
    int trials = 0;

    initial begin

        // Toggle comp with no reset yet
        $display("running clk and comp with the logic unreset");
        repeat (4) begin
            #7 comp = 1'b0;
            #9 comp = 1'bx;
            #6 comp = 1'b1;
        end
        unknown_before_reset = count_unknown(outputs);
        $display("%0d output bits unknown before reset", unknown_before_reset);

        // Assert reset between edges
        // rst_n starts at x so that its fall to 0 is a negedge event.
        // Calibrate after the release, so that the trim search runs as well
        @(posedge clk);
        #3 rst_n = 1'b0;
        calibrate = 1'b1;
        #1 check_outputs("just after reset asserted");
        checking = 1;
        $display("reset asserted at %0t", $time);

        // Hold reset with comp still moving
        fork
            repeat (3) @(posedge clk);
            repeat (12) #5 comp = !comp;
        join
        comp = 1'bx;

        // Release reset early in clk high
        @(posedge clk);
        #2 rst_n = 1'b1;
        $display("reset released at %0t", $time);

        // Calibrate and convert with a known comp
        repeat (CALIBRATION_CYCLES + CONVERSIONS * 10) begin
            @(negedge clk);
            #4 comp = pattern[trials % 16];
            trials++;
        end
        @(posedge clk);
        #10 check_outputs("after the last conversion");
        checking = 0;

        $display("%0d checks over a calibration and %0d conversions, trim %b, last code %b",
                 checks, CONVERSIONS, trim, data);
        if (unknown_before_reset == 0)
            $display("warning: no unknown output before reset, so the test saw no X to clear");
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("reset test done");
        $finish;
    end

    // Bound the run
    initial begin
        #(2 * HALF_PERIOD * (CALIBRATION_CYCLES + 10 * (CONVERSIONS + 4)));
        $fatal(1, "timeout");
    end

endmodule
