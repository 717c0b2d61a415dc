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
    assert text.count(old) == 1
    path = folder / sequencer_sim.RTL.name
    path.write_text(text.replace(old, new))
    return path


def run_edited(name, old, new):
    rtl = edited(name, old, new)
    return sequencer_bench.run(params(), CASES / f"{name}_run", sequencer_bench.TRAFFIC, rtl=rtl)


# random traffic
def test_clean_sequencer_passes():
    values, failures, _ = sequencer_bench.run(params(), CASES / "clean", sequencer_bench.TRAFFIC)
    assert failures == []
    assert values["failures"] == 0
    assert values["resets"] == sequencer_bench.TRAFFIC["resets"] >= 16
    assert values["release_phases_covered"] == 15
    assert values["shortest_reset_cycles"] == 1
    assert values["longest_reset_cycles"] >= 100
    assert values["reads_after_reset"] == values["resets"]
    assert values["held_into_reset"] > 0
    assert values["requests_in_reset"] > 0
    # the last row waits the whole 240 cycles plus the edge into the macro after the power-on reset
    assert values["longest_refresh_gap_cycles"] == 241
    assert values["longest_refresh_gap_us"] == pytest.approx(4.82)
    # the power-on reset ends at edge 2, and the warm resets leave no slot out
    assert values["refreshes"] == (values["edges"] - 18) // 15 + 1
    assert values["reads_checked"] > 1000


def test_refresh_period_without_reset():
    reads = {"seed": 7, "cycles": 1000, "reads_only": 1}
    values, failures, _ = sequencer_bench.run(params(), CASES / "period", reads)
    assert failures == []
    # the first slot reaches the macro at edge 18 and one follows every 15 edges
    assert values["refreshes"] == (values["edges"] - 18) // 15 + 1 == 66
    assert values["longest_refresh_gap_cycles"] == 241
    assert values["resets"] == 0
    assert values["misread_words"] == 0
    assert values["reads_checked"] == values["requests"] - 16


def test_traffic_short_of_its_cases_fails():
    traffic = {**sequencer_bench.TRAFFIC, "resets": 4}
    values, failures, _ = sequencer_bench.run(params(), CASES / "few_resets", traffic)
    assert values["resets"] == 4
    assert values["release_phases_covered"] < 15
    assert values["failures"] == len(failures) > 0
    assert any("4 warm resets, 4 planned and at least 16 needed" in line for line in failures)
    assert any("no warm reset released on slot phase" in line for line in failures)
    assert any("longest warm reset" in line for line in failures)
    assert values["misread_words"] == 0


def test_planted_fault_is_caught():
    rtl = patched("fault", ROOT / "tests" / "faults" / "pointer_skips_row_15.patch")
    values, failures, _ = sequencer_bench.run(params(), CASES / "fault_run", sequencer_bench.TRAFFIC, rtl=rtl)
    assert values["failures"] > 0
    assert any("row 15 not refreshed within 241 cycles" in line for line in failures)
    assert any("refresh of row 0 where row 15 is next" in line for line in failures)
    assert values["misread_words"] == 0


def test_refresh_held_in_warm_reset_is_caught():
    # the schedule of the sequencer before the power-on reset, stopped by every reset
    values, failures, _ = run_edited("schedule_held", "        if (!por_n) begin\n            slot    <= '0;",
                                     "        if (!(por_n && rst_n)) begin\n            slot    <= '0;")
    assert values["failures"] > 0
    assert values["longest_refresh_gap_cycles"] > 241 + 100
    assert any("not refreshed within 241 cycles" in line for line in failures)
    assert any("refresh slot missed" in line for line in failures)


def test_pointer_sent_back_by_warm_reset_is_caught():
    values, failures, _ = run_edited("pointer_back", "            if (refresh_edge)\n                pointer <= pointer + 4'd1;",
                                     "            if (!rst_n)\n                pointer <= '0;\n"
                                     "            else if (refresh_edge)\n                pointer <= pointer + 4'd1;")
    assert values["failures"] > 0
    assert any("where row" in line and "refresh of row 0" in line for line in failures)


def test_ready_set_by_warm_reset_is_caught():
    values, failures, _ = run_edited("ready_in_reset", "ready <= slot != last_slot - 4'd1;",
                                     "ready <= !rst_n || slot != last_slot - 4'd1;")
    assert values["failures"] > 0
    assert any("READY was 1 in the cycle before, refresh at the macro 1" in line for line in failures)
    assert any("lost to the refresh" in line for line in failures)


def test_request_taken_in_reset_is_caught():
    values, failures, _ = run_edited("take_in_reset", "wire take = !user_side_clear && req && ready;",
                                     "wire take = req && ready;")
    assert values["failures"] > 0
    assert any("operation at the macro with no request" in line for line in failures)


def test_write_data_loaded_in_warm_reset_is_caught():
    values, failures, _ = run_edited("data_in_reset", "d <= user_side_clear ? '0 : din;", "d <= por_n ? din : '0;")
    assert values["failures"] > 0
    assert any("after a reset with no write since" in line for line in failures)
    assert not any("unknown pin" in line for line in failures)


def test_ready_released_early_loses_requests():
    values, failures, _ = run_edited("ready_early", "ready <= slot != last_slot - 4'd1;", "ready <= slot != last_slot;")
    assert values["failures"] > 0
    assert any("lost to the refresh" in line for line in failures)


def test_wrong_write_data_is_caught():
    values, failures, _ = run_edited("data", "d <= user_side_clear ? '0 : din;",
                                     "d <= user_side_clear ? '0 : din ^ 16'h0100;")
    assert values["failures"] > 0
    assert any(line.startswith("fail") and "macro got we=1" in line for line in failures)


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
def reset_run(name, old=None, new=None):
    rtl = edited(name, old, new) if old else sequencer_sim.RTL
    return sequencer_reset.run(CASES / f"{name}_run", rtl=rtl)[0]


WRITE_DATA_GATE = """    sky130_fd_sc_hd__dlclkp_1 write_data_gate (
        .GATE(data_enable),
        .CLK (clk),
        .GCLK(data_clk)
    );
"""


def test_reset_test_is_clean():
    values = reset_run("reset_clean")
    assert values["unknown_outputs"] == values["unknown_output_bits"] == values["unknown_enables"] == 0
    # slots at edges 16, 31, 46 and 61 of the 70, the one at 31 inside the warm reset
    assert values["refresh_slots"] == 4
    assert values["samples"] == 140
    assert values["clock_gate_enables"] == 1
    assert values["enable_checks"] == values["edges"] == 70
    assert values["warm_resets"] == 1
    assert values["writes"] > 0 and values["reads"] > 0


def test_reset_test_counts_each_unknown_bit():
    # ref_core unreset is unknown from the reset edge to the next, sampled after it and before the next
    values = reset_run("ref_unreset", "            ref_core <= 1'b0;\n            a        <= '0;\n",
                       "            a        <= '0;\n")
    assert values["unknown_output_bits"] == 2
    assert values["unknown_enables"] == 0
    assert values["unknown_outputs"] == 2

    values = reset_run("d_unreset", "d <= user_side_clear ? '0 : din;", "if (!user_side_clear) d <= din;")
    assert values["unknown_output_bits"] > 16
    assert values["unknown_output_bits"] % 16 == 0
    assert values["unknown_outputs"] == values["unknown_output_bits"]


def test_unknown_enable_at_the_first_edge_fails():
    # RST_N is unknown at the power-on edge, and Icarus takes the gated clock's step from 0 to x as a
    # rising edge, so D loads 0 and only the enable shows the fault
    values = reset_run("enable_unknown", "assign data_enable = user_side_clear || (take && we);",
                       "assign data_enable = !rst_n || (take && we);")
    assert values["unknown_output_bits"] == 0
    assert values["unknown_enables"] == 1
    assert values["unknown_outputs"] == 1


def test_write_data_reset_left_out_is_caught():
    rtl = patched("reset_fault", ROOT / "tests" / "faults" / "write_data_reset_left_out.patch")
    values, _ = sequencer_reset.run(CASES / "reset_fault_run", rtl=rtl)
    assert values["unknown_output_bits"] >= 16
    assert values["unknown_output_bits"] % 16 == 0
    assert values["unknown_outputs"] > 0


def test_second_clock_gate_is_checked():
    values = reset_run("second_gate", WRITE_DATA_GATE,
                       WRITE_DATA_GATE + "\n    sky130_fd_sc_hd__dlclkp_2 spare_gate (.GATE(rst_n), .CLK(clk), .GCLK());\n")
    assert values["clock_gate_enables"] == 2
    assert values["enable_checks"] == 2 * values["edges"]
    assert values["unknown_enables"] == 1
    assert values["unknown_outputs"] == 1


def test_missing_clock_gate_fails():
    with pytest.raises(sequencer_sim.SimulationError, match="no clock gate named write_data_gate"):
        reset_run("no_gate", WRITE_DATA_GATE, "    assign data_clk = clk && data_enable;\n")


def test_reset_test_without_refresh_fails():
    rtl = patched("reset_held_off", sequencer_records.HELD_OFF_PATCH)
    with pytest.raises(sequencer_sim.SimulationError, match="refresh_slots = 0"):
        sequencer_reset.run(CASES / "reset_held_off_run", rtl=rtl)


COVERED = {"samples": 140, "refresh_slots": 4, "writes": 19, "reads": 26, "warm_resets": 1, "enable_checks": 70,
           "clock_gate_enables": 1, "edges": 70}


def test_reset_coverage_of_a_full_run():
    sequencer_reset.check_coverage(COVERED, 1)


@pytest.mark.parametrize("name", ["samples", "refresh_slots", "writes", "reads", "warm_resets", "enable_checks"])
def test_reset_run_short_of_a_case_fails(name):
    with pytest.raises(sequencer_sim.SimulationError, match=name):
        sequencer_reset.check_coverage({**COVERED, name: 0}, 1)


def test_reset_run_with_gates_unchecked_fails():
    with pytest.raises(sequencer_sim.SimulationError, match="clock gate enables"):
        sequencer_reset.check_coverage(COVERED, 2)
    with pytest.raises(sequencer_sim.SimulationError, match="enable checks"):
        sequencer_reset.check_coverage({**COVERED, "enable_checks": 69}, 1)
