import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_characterise"
sys.path.insert(0, str(ROOT / "model"))

import characterisation  # noqa: E402
import model_bench  # noqa: E402


def write_case(name, text):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / name
    path.write_text(text)
    return path


# decision fit

def decision_points(t0, tau, vdd=1.8):
    return [(dv, t0 + tau * math.log(vdd / dv)) for dv in (0.01, 0.03, 0.1, 0.3)]


def test_fit_decision_known_answer():
    t0, tau = characterisation.fit_decision(decision_points(0.25, 0.04), 1.8, "case")
    assert t0 == pytest.approx(0.25, abs=1e-6)
    assert tau == pytest.approx(0.04, abs=1e-6)


def test_fit_decision_tells_t0_from_tau():
    # the two unequal values come back in their own places
    t0, tau = characterisation.fit_decision(decision_points(0.04, 0.25), 1.8, "case")
    assert t0 == pytest.approx(0.04, abs=1e-6)
    assert tau == pytest.approx(0.25, abs=1e-6)


def test_fit_decision_needs_three_points():
    with pytest.raises(RuntimeError, match="only 2"):
        characterisation.fit_decision(decision_points(0.25, 0.04)[:2], 1.8, "case")


def test_fit_decision_refuses_a_falling_time():
    # a decision that gets faster as the difference shrinks is a broken run
    with pytest.raises(RuntimeError, match="tau"):
        characterisation.fit_decision(decision_points(0.25, -0.04), 1.8, "case")


# capacitance from a known current

def test_charge_ff_known_answer():
    # 20 uA for 1.5 ns over 0.6 V is 50 fF
    assert characterisation.charge_ff(20.0, 1.0, 2.5, 1.8, 1.2) == pytest.approx(50.0)


def test_charge_ff_either_direction():
    assert characterisation.charge_ff(3.0, 0.5, 10.5, 0.0, 1.0) == pytest.approx(30.0)
    assert characterisation.charge_ff(3.0, 0.5, 10.5, 1.0, 0.0) == pytest.approx(30.0)


def test_charge_ff_refuses_reversed_times():
    with pytest.raises(RuntimeError):
        characterisation.charge_ff(20.0, 2.5, 1.0, 1.8, 1.2)


# dc sweep files

def test_sweep_table_reads_rows():
    path = write_case("sweep_good.txt", " v-sweep i(vlow)\n 0.0 1e-12\n 0.5 2e-12\n")
    table = characterisation.sweep_table(path, 2)
    assert table[1][1] == pytest.approx(2e-12)


def test_sweep_table_missing_point_fails():
    path = write_case("sweep_short.txt", " v-sweep i(vlow)\n 0.0 1e-12\n")
    with pytest.raises(RuntimeError, match="1 sweep points, 2 expected"):
        characterisation.sweep_table(path, 2)


def test_sweep_table_garbled_number_fails():
    path = write_case("sweep_garbled.txt", " v-sweep i(vlow)\n 0.0 1e-12\n 0.5 nonsense\n")
    with pytest.raises(RuntimeError):
        characterisation.sweep_table(path, 2)


def test_sweep_table_without_header_fails():
    path = write_case("sweep_headless.txt", " 0.0 1e-12\n 0.5 2e-12\n")
    with pytest.raises(RuntimeError, match="header"):
        characterisation.sweep_table(path, 1)


def test_sweep_table_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        characterisation.sweep_table(CASES / "no_such_sweep.txt", 2)


# instances follow the schematics' port order

def test_instance_follows_port_order():
    line = characterisation.instance("xc", "edram_cell", wwl="w", rwl="r", wbl="wb", rbl="rb")
    assert line.split()[1:-1] == [{"wwl": "w", "rwl": "r", "wbl": "wb", "rbl": "rb", "vdd": "vdd", "vss": "0"}[port]
                                  for port in characterisation.ports("edram_cell")]


def test_instance_without_a_net_fails():
    with pytest.raises(RuntimeError, match="no net for port"):
        characterisation.instance("xc", "edram_cell", wwl="w", rwl="r", wbl="wb")


def test_column_ports_span_continuation_lines():
    names = characterisation.ports("edram_column")
    assert names[0] == "wwl0" and "rwl15" in names and names[-2:] == ("vdd", "vss")


# the transistor read

def test_transistor_deck_includes_by_absolute_path():
    deck = model_bench.transistor_deck()
    includes = [line.split()[1] for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes and all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert deck.splitlines()[0] == (ROOT / "benches" / "read_access.sp").read_text().splitlines()[0]


def test_corner_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_"):
        characterisation.Corner.from_env()
