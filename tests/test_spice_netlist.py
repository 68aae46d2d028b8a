# SPICE netlist writer

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "spice_netlist.py"
TINY = ROOT / "tests" / "cases" / "tiny_netlist.json"


def run(json_path, top, spice_path):
    return subprocess.run([sys.executable, str(SCRIPT), str(json_path), top, str(spice_path)],
                          capture_output=True, text=True)


def test_tiny_netlist(tmp_path):
    spice = tmp_path / "tiny.spice"
    result = run(TINY, "tiny", spice)
    assert result.returncode == 0, result.stderr

    # Check the port order and the kit pin order of each cell
    lines = [line for line in spice.read_text().splitlines() if not line.startswith("*")]
    assert lines[0] == ".subckt tiny clk d q[1] q[0] VPWR VGND"
    assert lines[-1] == ".ends tiny"
    cells = sorted(lines[1:-1])
    assert cells == [
        "X0 d VGND VGND VPWR VPWR d_bar sky130_fd_sc_hd__inv_1",
        "Xhold clk d_bar VPWR VGND VGND VPWR VPWR q[0] sky130_fd_sc_hd__dfrtp_1",
        "Xlow q[0] VGND VGND VGND VPWR VPWR q[1] sky130_fd_sc_hd__nor2_1",
    ]


def garbled_json(path):
    path.write_text('{"modules": {"tiny": {"ports": ')


def foreign_cell(path):
    design = json.loads(TINY.read_text())
    design["modules"]["tiny"]["cells"]["low"]["type"] = "$_NOR_"
    path.write_text(json.dumps(design))


def missing_pin(path):
    design = json.loads(TINY.read_text())
    del design["modules"]["tiny"]["cells"]["hold"]["connections"]["RESET_B"]
    path.write_text(json.dumps(design))


@pytest.mark.parametrize("make_input, message", [
    (None, "cannot read"),
    (garbled_json, "not valid JSON"),
    (foreign_cell, "no kit cell"),
    (missing_pin, "RESET_B"),
])
def test_bad_input_fails(tmp_path, make_input, message):
    source = tmp_path / "bad.json"
    if make_input:
        make_input(source)
    spice = tmp_path / "bad.spice"
    result = run(source, "tiny", spice)
    assert result.returncode != 0
    assert message in result.stderr
    assert not spice.exists()


def cell_list(path, names):
    path.write_text("".join(f'[[cell]]\nname = "sky130_fd_sc_hd__{name}"\nparasitics = "c"\n\n' for name in names))


def test_listed_cells_pass(tmp_path):
    config = tmp_path / "listed.toml"
    cell_list(config, ["inv_1", "dfrtp_1", "nor2_1"])
    print("tiny netlist against a list of all three of its cells")
    result = subprocess.run([sys.executable, str(SCRIPT), "--extracted", str(config), str(TINY), "tiny",
                             str(tmp_path / "tiny.spice")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_unlisted_cell_fails(tmp_path):
    config = tmp_path / "listed.toml"
    cell_list(config, ["inv_1", "dfrtp_1"])
    print("tiny netlist against a list that lacks nor2_1")
    result = subprocess.run([sys.executable, str(SCRIPT), "--extracted", str(config), str(TINY), "tiny",
                             str(tmp_path / "tiny.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__nor2_1" in result.stderr
    assert "inv_1" not in result.stderr


# Loads for the benches

sys.path.insert(0, str(SCRIPT.parent))
import spice_netlist  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_loads_of_comp_and_top_en(tmp_path):
    print("writing the comp load and the top_en driver of a hand-written netlist")
    path = tmp_path / "loads.spice"
    count = spice_netlist.write_loads(CASES / "load_netlist.json", "front", path, spice_netlist.default_cell_spice())
    text = path.read_text()
    print(text)
    assert count == 3
    assert "X0 VGND comp VGND VGND VPWR VPWR open0_Y sky130_fd_sc_hd__nand2_1" in text
    assert "X1 comp VGND VGND VGND VGND VPWR VPWR open1_Q sky130_fd_sc_hd__dfrtn_1" in text
    assert "X0 released strobe_hold VGND VGND VPWR VPWR top_en sky130_fd_sc_hd__nor2b_1" in text


def test_top_en_driver_on_other_nets_fails(tmp_path):
    print("a top_en driver that reads a net other than released and strobe_hold must fail")
    design = json.loads((CASES / "load_netlist.json").read_text())
    design["modules"]["front"]["netnames"] = {}
    case = tmp_path / "renamed.json"
    case.write_text(json.dumps(design))
    with pytest.raises(spice_netlist.NetlistError, match="released and strobe_hold"):
        spice_netlist.write_loads(case, "front", tmp_path / "loads.spice", spice_netlist.default_cell_spice())
