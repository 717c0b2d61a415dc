import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "flow" / "refresh_sequencer.spice"


def kit_cells_listed():
    config = tomllib.loads((ROOT / "signoff" / "edram.toml").read_text())
    return {cell["name"]: cell for cell in config["cell"] if cell["name"].startswith("sky130_fd_sc_hd__")}


def kit_cells_used(text):
    return {line.split()[-1] for line in text.splitlines() if line.startswith("x")}


def test_listed_cells_are_the_routed_netlists():
    # the built netlist must exist: make test builds it first
    used = kit_cells_used(NETLIST.read_text())
    assert used
    listed = kit_cells_listed()
    assert sorted(listed) == sorted(used)
    for cell in listed.values():
        assert cell.get("parasitics") == "c" and cell.get("schematic") == "", cell["name"]


def test_used_cells_read_from_instances_only():
    text = ("* generated\n.subckt refresh_sequencer clk vdd vss\n"
            "x_1_ a vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n"
            "c_a a vss 1f\nx_2_ y b vss vss vdd vdd z sky130_fd_sc_hd__nand2_1\n.ends\n")
    assert kit_cells_used(text) == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"}
