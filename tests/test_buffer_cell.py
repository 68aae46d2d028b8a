"""Behavioural body of the controller's buffer against the kit's own model"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

BENCH = """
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


def test_buffer_body_matches_the_kit(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    bench = tmp_path / "buffer_tb.sv"
    bench.write_text(BENCH)
    image = tmp_path / "buffer.vvp"

    # Compile the RTL beside the kit's functional models
    print("compiling buffer beside the kit's buf_1")
    command = ["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "buffer_tb",
               "-o", str(image), str(ROOT / "rtl" / "sar_logic.sv"), str(KIT_VERILOG / "primitives.v"),
               str(KIT_VERILOG / "sky130_fd_sc_hd.v"), str(bench)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    # Drive both with the same levels
    print("comparing outputs")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "mismatches = 0" in result.stdout, result.stdout
