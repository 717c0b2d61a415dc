import copy
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import edram_params  # noqa: E402
import run_model  # noqa: E402
import stimulus  # noqa: E402
from stimulus import Op  # noqa: E402

VDD = 1.8
VREF = 1.5
RWL_NS = 0.5
SAE_NS = 1.5
DSA_Q_NS = 0.3
QEN_Q_NS = 0.2
DECISION = {"one": [0.2, 0.05], "zero": [0.3, 0.08]}
C_RBL_FF = 40.0
C_SN_FF = 20.0
V_ONE = 1.2
V_ZERO = 0.1
LEAK_PA = 10.0
TIME_NS = 1e-4


def base_params(one_ua=20.0):
    """A stored 1 draws one_ua from RBL at any bitline level, a stored 0 nothing, and nothing leaks."""
    return {
        "corner": "hand",
        "vdd": VDD,
        "vref": VREF,
        "t_rwl_ns": RWL_NS,
        "t_sae_ns": SAE_NS,
        "t_qen_ns": 1.0,
        "t_dsa_q_ns": DSA_Q_NS,
        "t_qen_q_ns": QEN_Q_NS,
        "t_wbl_ns": 1.0,
        "t_wwl_close_ns": 0.4,
        "decision": copy.deepcopy(DECISION),
        "c_rbl_ff": C_RBL_FF,
        "c_sn_ff": C_SN_FF,
        "v_one": V_ONE,
        "v_zero": V_ZERO,
        "read": {"sn_v": [0.0, 0.5, 0.6, VDD], "rbl_v": [0.0, VDD],
                 "ua": [[0.0, 0.0], [0.0, 0.0], [one_ua, one_ua], [one_ua, one_ua]]},
        "leak": {"sn_v": [0.0, VDD], "wbl0_pa": [0.0, 0.0], "wbl1_pa": [0.0, 0.0]},
    }


def graded_params(wbl0_pa, wbl1_pa):
    """Read current of 20 uA per volt above 0.4 V, so a 1 reads wrong under 1.0 V and a 0 over it.

    The leakage is constant but falls to nothing at the rail it drives the node toward.
    """
    params = base_params()
    params["read"] = {"sn_v": [0.0, 0.4, VDD], "rbl_v": [0.0, VDD], "ua": [[0.0, 0.0], [0.0, 0.0], [28.0, 28.0]]}
    params["leak"] = {"sn_v": [0.0, 0.05, VDD - 0.05, VDD],
                      "wbl0_pa": [0.0, -wbl0_pa, -wbl0_pa, -wbl0_pa],
                      "wbl1_pa": [wbl1_pa, wbl1_pa, wbl1_pa, 0.0]}
    return params


def sense(params, name, ops):
    workdir = CASES / name
    workdir.mkdir(parents=True, exist_ok=True)
    program = run_model.compile_model(workdir, params)
    text, _ = run_model.simulate(program, workdir, "ops", ops)
    return run_model.parse_results(text, ops), text


def decision_ns(polarity, dv):
    t0, tau = DECISION[polarity]
    return SAE_NS + t0 + tau * math.log(VDD / dv) + DSA_Q_NS


ONES = [Op("write", 3, stimulus.ALL_ONES), Op("read", 3)]
ZEROS = [Op("write", 3, 0), Op("read", 3)]
MIXED = [Op("write", 6, 0x5A3C), Op("read", 6)]


# bitline level and margin
@pytest.mark.parametrize("one_ua", [20.0, 28.0])
def test_rbl_level_at_sae(one_ua):
    drop = one_ua * (SAE_NS - RWL_NS) / C_RBL_FF
    records, _ = sense(base_params(one_ua), f"rbl_{one_ua:g}", MIXED)
    for bit, level in enumerate(records[0]["rbl_v"]):
        want = VDD - drop if (0x5A3C >> bit) & 1 else VDD
        assert level == pytest.approx(want, abs=1e-5), f"bit {bit}"
    assert records[0]["q"] == 0x5A3C

    figures = run_model.run(base_params(one_ua), CASES / f"margin_{one_ua:g}", MIXED, retention=False)
    want_mv = min(VREF - (VDD - drop), VDD - VREF) * 1e3
    assert figures["margin_mv"] == pytest.approx(want_mv, abs=0.01)
    assert figures["bit_errors"] == 0


# access time
def test_access_of_a_one_follows_the_decision():
    figures = run_model.run(base_params(), CASES / "access_one", ONES, retention=False)
    assert figures["access_ns"] == pytest.approx(decision_ns("one", 0.2), abs=TIME_NS)


def test_access_of_a_zero_follows_the_decision():
    figures = run_model.run(base_params(), CASES / "access_zero", ZEROS, retention=False)
    assert figures["access_ns"] == pytest.approx(decision_ns("zero", 0.3), abs=TIME_NS)


def test_access_waits_for_qen():
    params = base_params()
    params["t_qen_ns"] = 3.0
    for name, ops in (("qen_one", ONES), ("qen_zero", ZEROS)):
        figures = run_model.run(params, CASES / name, ops, retention=False)
        assert figures["access_ns"] == pytest.approx(3.0 + QEN_Q_NS, abs=TIME_NS), name


@pytest.mark.parametrize("wwl_close_ns", [0.4, 2.0])
def test_read_access_sequence(wwl_close_ns):
    params = base_params()
    params["t_wwl_close_ns"] = wwl_close_ns
    figures = run_model.run(params, CASES / f"read_access_{wwl_close_ns:g}", stimulus.read_access_ops(),
                            retention=False)
    assert figures["bit_errors"] == 0
    assert figures["q_hold_errors"] == 0
    assert figures["access_ns"] == pytest.approx(decision_ns("zero", 0.3), abs=TIME_NS)
    assert figures["margin_mv"] == pytest.approx(200.0, abs=0.1)


def test_refresh_writes_back_and_leaves_q():
    ops = [Op("write", 2, 0x00FF), Op("write", 4, 0xF0F0), Op("read", 4), Op("refresh", 2), Op("write", 2, 0),
           Op("refresh", 4), Op("read", 2), Op("read", 4)]
    records, _ = sense(base_params(), "refresh", ops)
    assert [record["q"] for record in records] == [0xF0F0, 0xF0F0, 0xF0F0, 0x0000, 0xF0F0]
    assert [record["sensed"] for record in records] == [0xF0F0, 0x00FF, 0xF0F0, 0x0000, 0xF0F0]


# retention
def test_falling_one_fails_after_the_leakage_time():
    want_us = (V_ONE - 1.0) * C_SN_FF / LEAK_PA * 1e3
    figures = run_model.run(graded_params(LEAK_PA, 0.0), CASES / "retention_one", ONES)
    assert "retention_reached_us" not in figures
    assert want_us / run_model.CHECKPOINT_RATIO <= figures["retention_us"] * 1.001
    assert figures["retention_us"] <= want_us * 1.001
    assert (figures["retention_fail_row"], figures["retention_fail_bit"]) == (0, 0)
    assert figures["retention_cpu_s"] > 0


def test_rising_zero_fails_after_the_leakage_time():
    want_us = (1.0 - V_ZERO) * C_SN_FF / LEAK_PA * 1e3
    figures = run_model.run(graded_params(0.0, LEAK_PA), CASES / "retention_zero", ONES)
    assert "retention_reached_us" not in figures
    assert want_us / run_model.CHECKPOINT_RATIO <= figures["retention_us"] * 1.001
    assert figures["retention_us"] <= want_us * 1.001
    assert (figures["retention_fail_row"], figures["retention_fail_bit"]) == (0, 1)


def test_leakage_follows_each_wbl_level():
    # row 0 leaks only while the write of row 1 holds every wbl low
    hold_us = 100.0
    ops = [Op("write", 0, stimulus.ALL_ONES), Op("write", 1, 0), run_model.Hold(hold_us * 1e3),
           Op("write", 2, stimulus.ALL_ONES), run_model.Hold(2 * hold_us * 1e3), Op("read", 0)]
    records, _ = sense(graded_params(LEAK_PA, 0.0), "wbl_history", ops)
    low_us = hold_us + 2 * stimulus.PERIOD_NS / 1e3
    level = V_ONE - LEAK_PA / C_SN_FF * 1e-3 * low_us
    want = VDD - 20.0 * (level - 0.4) * (SAE_NS - RWL_NS) / C_RBL_FF
    assert records[0]["rbl_v"] == pytest.approx([want] * 16, abs=2e-5)


def test_no_leakage_reaches_the_last_checkpoint():
    figures = run_model.run(base_params(), CASES / "retention_none", ONES)
    assert "retention_us" not in figures
    last_us = run_model.retention_ops()[1][-1][0]
    assert figures["retention_reached_us"] == pytest.approx(last_us)
    assert last_us > 9e4


# faults
def drop_vref(params):
    del params["vref"]


def drop_leak_column(params):
    del params["leak"]["wbl1_pa"]


def short_decision(params):
    params["decision"]["one"] = [0.2]


def short_read_row(params):
    params["read"]["ua"][1] = [0.0]


def text_supply(params):
    params["vdd"] = "1.8"


def extra_key(params):
    params["t_pre_ns"] = 1.0


def vref_over_vdd(params):
    params["vref"] = 1.9


@pytest.mark.parametrize("fault", [drop_vref, drop_leak_column, short_decision, short_read_row, text_supply,
                                   extra_key, vref_over_vdd])
def test_bad_parameters_fail(fault):
    params = base_params()
    fault(params)
    with pytest.raises(edram_params.ParameterError):
        run_model.run(params, CASES / f"fault_{fault.__name__}", ONES, retention=False)


def test_params_include_is_marked_generated():
    path = edram_params.write_params(CASES / "include" / "edram_params.svh", base_params())
    text = path.read_text()
    assert text.startswith("// generated by model/edram_params.py")
    assert "localparam real vref = 1.5;" in text


@pytest.fixture(scope="module")
def read_access_results():
    ops = stimulus.read_access_ops()
    _, text = sense(base_params(), "results", ops)
    return ops, text


def test_missing_results_line_fails(read_access_results):
    ops, text = read_access_results
    lines = text.splitlines(keepends=True)
    for cut in range(len(lines)):
        with pytest.raises(run_model.ModelError):
            run_model.parse_results("".join(lines[:cut] + lines[cut + 1:]), ops)


def test_garbled_results_fail(read_access_results):
    ops, text = read_access_results
    for bad in (text.replace("1.800000", "1.8e", 1), text.replace("q=1", "q=x", 1),
                text.replace("sensed=0", "sensed=z", 1), text.replace("row=10", "row=11", 1),
                text.replace("q_ns=", "q_ns=2.0,", 1)):
        assert bad != text
        with pytest.raises(run_model.ModelError):
            run_model.parse_results(bad, ops)


def test_compile_error_fails():
    broken = CASES / "broken.sv"
    broken.parent.mkdir(parents=True, exist_ok=True)
    broken.write_text("module model_tb;\n  initial begin\nendmodule\n")
    with pytest.raises(run_model.ModelError):
        run_model.compile_model(CASES / "broken", base_params(), sources=[broken])


def test_command_line_prints_figures():
    params = CASES / "command_line.json"
    params.parent.mkdir(parents=True, exist_ok=True)
    params.write_text(json.dumps(base_params()))
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), str(params),
                             "--workdir", str(CASES / "command_line"), "--no-retention"],
                            capture_output=True, text=True, check=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert float(figures["access_ns"]) == pytest.approx(decision_ns("zero", 0.3), abs=1e-3)
    assert int(figures["bit_errors"]) == 0


@pytest.mark.parametrize("bench", ["workload", "checkerboard"])
def test_command_line_runs_a_sequenced_bench(bench):
    params = CASES / f"command_line_{bench}.json"
    params.parent.mkdir(parents=True, exist_ok=True)
    params.write_text(json.dumps(base_params()))
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), str(params), "--bench", bench,
                             "--workdir", str(CASES / f"command_line_{bench}"), "--no-retention"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert int(figures["bit_errors"]) == 0 and int(figures["q_hold_errors"]) == 0
