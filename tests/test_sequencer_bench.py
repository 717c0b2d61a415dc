import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sequencer_bench"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import sequencer_bench  # noqa: E402
import sequencer_records  # noqa: E402
import sequencer_reset  # noqa: E402
import sequencer_sim  # noqa: E402

VDD = 1.8
C_SN_FF = 20.0


def params(leak_pa=0.0):
    """A stored 1 at 1.2 V reads as a 1 down to 1.0 V; with wbl low it leaks leak_pa away."""
    return {
        "corner": "hand",
        "vdd": VDD,
        "vref": 1.5,
        "t_rwl_ns": 0.5,
        "t_sae_ns": 1.5,
        "t_qen_ns": 1.0,
        "t_dsa_q_ns": 0.3,
        "t_qen_q_ns": 0.2,
        "t_wbl_ns": 1.0,
        "t_wwl_close_ns": 0.4,
        "decision": {"one": [0.2, 0.05], "zero": [0.3, 0.08]},
        "c_rbl_ff": 40.0,
        "c_sn_ff": C_SN_FF,
        "v_one": 1.2,
        "v_zero": 0.1,
        "read": {"sn_v": [0.0, 0.4, VDD], "rbl_v": [0.0, VDD], "ua": [[0.0, 0.0], [0.0, 0.0], [28.0, 28.0]]},
        "leak": {"sn_v": [0.0, 0.05, VDD - 0.05, VDD],
                 "wbl0_pa": [0.0, -leak_pa, -leak_pa, -leak_pa],
                 "wbl1_pa": [0.0, 0.0, 0.0, 0.0]},
    }


def patched(name, patch):
    """A copy of the sequencer with a patch applied, in its own folder under the cases."""
    folder = CASES / name
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "rtl").mkdir(parents=True)
    shutil.copyfile(sequencer_sim.RTL, folder / "rtl" / sequencer_sim.RTL.name)
    with open(patch) as text:
        subprocess.run(["patch", "-p1", "-s", "-d", str(folder)], stdin=text, check=True)
    return folder / "rtl" / sequencer_sim.RTL.name


def edited(name, old, new):
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    text = sequencer_sim.RTL.read_text()
    assert old in text
    path = folder / sequencer_sim.RTL.name
    path.write_text(text.replace(old, new))
    return path


# random traffic
def test_clean_sequencer_passes():
    values, failures, _ = sequencer_bench.run(params(), CASES / "clean", sequencer_bench.TRAFFIC)
    assert failures == []
    assert values["failures"] == 0
    assert values["resets"] == 2
    # the row refreshed last before a reset waits the whole 240 cycles plus the edge into the macro
    assert values["longest_refresh_gap_cycles"] == 241
    assert values["longest_refresh_gap_us"] == pytest.approx(4.82)
    assert values["reads_checked"] > 1000
    assert values["refreshes"] > 190


def test_refresh_period_without_reset():
    reads = {"seed": 7, "cycles": 1000, "reads_only": 1}
    values, failures, _ = sequencer_bench.run(params(), CASES / "period", reads)
    assert failures == []
    # reset ends at edge 2, the first slot reaches the macro at edge 18 and one follows every 15 edges
    assert values["refreshes"] == (values["edges"] - 18) // 15 + 1 == 66
    assert values["longest_refresh_gap_cycles"] == 241
    assert values["misread_words"] == 0
    assert values["reads_checked"] == values["requests"] - 16


def test_planted_fault_is_caught():
    rtl = patched("fault", ROOT / "tests" / "faults" / "pointer_skips_row_15.patch")
    values, failures, _ = sequencer_bench.run(params(), CASES / "fault_run", sequencer_bench.TRAFFIC, rtl=rtl)
    assert values["failures"] > 0
    assert any("row 15 not refreshed within 241 cycles" in line for line in failures)
    assert values["misread_words"] == 0


def test_ready_released_early_loses_requests():
    rtl = edited("ready_early", "ready <= slot != last_slot - 4'd1;", "ready <= slot != last_slot;")
    values, failures, _ = sequencer_bench.run(params(), CASES / "ready_early_run", sequencer_bench.TRAFFIC, rtl=rtl)
    assert values["failures"] > 0
    assert any("lost to the refresh" in line for line in failures)


def test_wrong_write_data_is_caught():
    rtl = edited("data", "d <= rst_n ? din : '0;", "d <= rst_n ? din ^ 16'h0100 : '0;")
    values, failures, _ = sequencer_bench.run(params(), CASES / "data_run", sequencer_bench.TRAFFIC, rtl=rtl)
    assert values["failures"] > 0
    assert any(line.startswith("fail") and "macro got we=1" in line for line in failures)


def test_pointer_kept_through_reset_is_caught():
    rtl = edited("pointer_kept", "            pointer  <= '0;\n", "")
    rtl.write_text(rtl.read_text().replace("logic [3:0] pointer;", "logic [3:0] pointer = '0;"))
    values, failures, _ = sequencer_bench.run(params(), CASES / "pointer_kept_run", sequencer_bench.TRAFFIC,
                                              rtl=rtl)
    assert values["failures"] > 0
    assert any("where row 0 is next" in line for line in failures)


# reads against the reference memory: a 1 leaks 0.2 V to its read threshold in 10 us
LEAK_PA = 0.2 * C_SN_FF * 1e-15 / 10e-6 * 1e12


def test_refresh_keeps_a_leaking_row():
    reads = {"seed": 3, "cycles": 1000, "reads_only": 1}
    values, _, _ = sequencer_bench.run(params(LEAK_PA), CASES / "leak_refreshed", reads)
    assert values["misread_words"] == 0
    assert values["failures"] == 0


def test_held_off_refresh_misreads_after_the_leak():
    reads = {"seed": 3, "cycles": 1000, "reads_only": 1}
    rtl = patched("held_off", sequencer_records.HELD_OFF_PATCH)
    values, failures, _ = sequencer_bench.run(params(LEAK_PA), CASES / "leak_held_off", reads, rtl=rtl)
    assert values["refreshes"] == 0
    assert values["misread_words"] > 0
    # rows are written from 0.08 us on, and each is read every 16 cycles (0.32 us)
    assert 10.0 < values["first_misread_us"] < 10.8
    assert any("read of row" in line for line in failures)


# reset test
def test_reset_test_is_clean():
    values, _ = sequencer_reset.run(CASES / "reset_clean")
    assert values["unknown_outputs"] == 0
    assert values["refresh_slots"] == 2
    assert values["samples"] == 80


def test_reset_test_counts_each_unknown_bit():
    # ref_core unreset is unknown from the reset edge to the next, sampled after it and before the next
    rtl = edited("ref_unreset", "            ref_core <= 1'b0;\n            a        <= '0;",
                 "            a        <= '0;")
    values, _ = sequencer_reset.run(CASES / "ref_unreset_run", rtl=rtl)
    assert values["unknown_outputs"] == 2

    rtl = edited("d_unreset", "d <= rst_n ? din : '0;", "if (rst_n) d <= din;")
    values, _ = sequencer_reset.run(CASES / "d_unreset_run", rtl=rtl)
    assert values["unknown_outputs"] > 16
    assert values["unknown_outputs"] % 16 == 0
