"""Behavioural bodies of the controller's kit cells against the kit's own models"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
STEPS = 20000

BENCH = f"""
`timescale 1ns / 1ps

module kit_cells_tb;

    logic clk = 1'b0, enable = 1'b0, d = 1'b0, rst_n = 1'b1;
    logic gated_clk, kit_gated_clk, q, q_n, kit_q, kit_q_n;
    int mismatches = 0;
    int pick;
    integer seed = 7;

    clock_gate gate (.clk, .enable, .gated_clk);
    sky130_fd_sc_hd__dlclkp_1 kit_gate (.CLK(clk), .GATE(enable), .GCLK(kit_gated_clk));
    complement_flop flop (.clk, .rst_n, .d, .q, .q_n);
    sky130_fd_sc_hd__dfrbp_1 kit_flop (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(kit_q), .Q_N(kit_q_n));

    initial begin
        // Toggle one input at a time, reset least often
        for (int step = 0; step < {STEPS}; step++) begin
            pick = $unsigned($random(seed)) % 10;
            if (pick < 4) clk = !clk;
            else if (pick < 6) enable = !enable;
            else if (pick < 9) d = !d;
            else rst_n = !rst_n;

            // Compare once the step has settled
            #1;
            if ({{gated_clk, q, q_n}} !== {{kit_gated_clk, kit_q, kit_q_n}}) begin
                mismatches++;
                if (mismatches <= 10)
                    $display("step %0d: clk %b enable %b d %b rst_n %b, gate %b kit %b, flop %b%b kit %b%b",
                             step, clk, enable, d, rst_n, gated_clk, kit_gated_clk, q, q_n, kit_q, kit_q_n);
            end
        end
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
"""


BUFFER_BENCH = """
`timescale 1ns / 1ps

module buffer_tb;

    logic in = 1'b0;
    logic out, kit_out;
    logic [4:0] levels = 5'b10110;
    int mismatches = 0;

    buffer copy (.in, .out);
    sky130_fd_sc_hd__buf_1 kit (.A(in), .X(kit_out));

    initial begin
        // Step through both levels and back
        for (int i = 0; i < 5; i++) begin
            in = levels[i];
            #1;
            if (out !== kit_out || out !== in) mismatches++;
        end
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
"""


def run_beside_kit(tmp_path, top, bench):
    """Compile a bench with the RTL and the kit's functional models, run it, and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    source = tmp_path / f"{top}.sv"
    source.write_text(bench)
    image = tmp_path / f"{top}.vvp"

    # Compile the RTL beside the kit's functional models
    command = ["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top,
               "-o", str(image), str(ROOT / "rtl" / "sar_logic.sv"), str(KIT_VERILOG / "primitives.v"),
               str(KIT_VERILOG / "sky130_fd_sc_hd.v"), str(source)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    # Run and require a clean finish
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_behavioural_bodies_match_the_kit(tmp_path):
    print(f"comparing clock_gate and complement_flop with the kit's models over {STEPS} random steps")
    output = run_beside_kit(tmp_path, "kit_cells_tb", BENCH)
    assert "mismatches = 0" in output, output


def test_buffer_body_matches_the_kit(tmp_path):
    print("comparing buffer with the kit's buf_1 on both levels")
    output = run_beside_kit(tmp_path, "buffer_tb", BUFFER_BENCH)
    assert "mismatches = 0" in output, output
