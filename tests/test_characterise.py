import math
import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import characterise as ch  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def case_file():
    written = []

    def write(name, text):
        path = CASES / f"characterise_{name}"
        path.parent.mkdir(exist_ok=True)
        path.write_text(text)
        written.append(path)
        return path

    yield write
    for path in written:
        path.unlink(missing_ok=True)


def ramp(time, start, end, low, high):
    if time <= start:
        return low
    if time >= end:
        return high
    return low + (high - low) * (time - start) / (end - start)


# gm/ID

def test_central_difference_of_a_square_law():
    vgs = [0.5 + 0.01 * index for index in range(50)]
    current = [2e-4 * (v - 0.4) ** 2 for v in vgs]
    slope = ch.central_difference(vgs, current)
    for v, s in zip(vgs[1:-1], slope[1:-1]):
        assert s == pytest.approx(4e-4 * (v - 0.4), rel=1e-9)


def test_gm_over_id_of_a_square_law():
    vgs = [0.5 + 0.01 * index for index in range(50)]
    current = [2e-4 * (v - 0.4) ** 2 for v in vgs]
    slope = ch.central_difference(vgs, current)
    # 2 / (vgs - vt) at 0.2 V of overdrive
    assert ch.gm_over_id(slope[10], current[10]) == pytest.approx(10.0, rel=1e-9)


def test_gm_over_id_in_weak_inversion():
    vgs = [0.01 * index for index in range(30)]
    current = [1e-12 * math.exp(v / 0.04) for v in vgs]
    slope = ch.central_difference(vgs, current)
    # the central difference of an exponential is sinh(h/a)/h
    expected = math.sinh(0.01 / 0.04) / 0.01
    assert ch.gm_over_id(slope[15], current[15]) == pytest.approx(expected, rel=1e-9)
    assert 24 < expected < 26


def test_gm_over_id_of_a_pfet_is_positive():
    assert ch.gm_over_id(3e-4, -1.5e-5) == pytest.approx(20.0)
    assert ch.gm_over_id(-3e-4, 1.5e-5) == pytest.approx(20.0)


def test_gm_over_id_at_zero_current_raises():
    with pytest.raises(ch.CharacteriseError):
        ch.gm_over_id(1e-4, 0.0)


def test_central_difference_needs_three_points():
    with pytest.raises(ch.CharacteriseError):
        ch.central_difference([0.0, 0.1], [1.0, 2.0])
    with pytest.raises(ch.CharacteriseError):
        ch.central_difference([0.0, 0.1, 0.2], [1.0, 2.0])


def test_check_gm_accepts_the_model_slope_and_rejects_a_factor_of_two():
    vgs = [0.01 * index for index in range(100)]
    current = [0.0 if v < 0.4 else 1e-4 * (v - 0.4) ** 2 for v in vgs]
    slope = ch.central_difference(vgs, current)
    gm = [1.08 * s for s in slope]
    ch.check_gm(vgs, current, gm, slope, "square law")
    with pytest.raises(ch.CharacteriseError):
        ch.check_gm(vgs, current, [2 * g for g in gm], slope, "doubled")
    with pytest.raises(ch.CharacteriseError):
        ch.check_gm(vgs, current, [g / 2 for g in gm], slope, "halved")


def test_check_gm_fails_without_points_to_compare():
    vgs = [0.0, 0.1, 0.2, 0.3]
    current = [0.0, 0.0, 0.0, 1e-6]
    with pytest.raises(ch.CharacteriseError):
        ch.check_gm(vgs, current, [0.0] * 4, ch.central_difference(vgs, current), "off")


# delays

def waveforms(order):
    step = 1e-12
    time = [index * step for index in range(6000)]
    level_in = []
    level_out = []
    for t in time:
        if order == "rise first":
            # input 50% at 1.00 ns and 3.00 ns, output 50% at 1.05 ns and 3.08 ns
            vin = ramp(t, 0.98e-9, 1.02e-9, 0, 1.8) - ramp(t, 2.98e-9, 3.02e-9, 0, 1.8)
            vout = 1.8 - ramp(t, 1.02e-9, 1.08e-9, 0, 1.8) + ramp(t, 3.05e-9, 3.11e-9, 0, 1.8)
        else:
            vin = 1.8 - ramp(t, 0.98e-9, 1.02e-9, 0, 1.8) + ramp(t, 2.98e-9, 3.02e-9, 0, 1.8)
            vout = ramp(t, 1.05e-9, 1.11e-9, 0, 1.8) - ramp(t, 3.02e-9, 3.08e-9, 0, 1.8)
        level_in.append(vin)
        level_out.append(vout)
    return time, level_in, level_out


def test_delays_with_the_rising_input_first():
    rise, fall = ch.edge_delays(*waveforms("rise first"), 0.9)
    assert fall == pytest.approx(50e-12, abs=1e-15)
    assert rise == pytest.approx(80e-12, abs=1e-15)


def test_delays_with_the_falling_input_first():
    rise, fall = ch.edge_delays(*waveforms("fall first"), 0.9)
    assert rise == pytest.approx(80e-12, abs=1e-15)
    assert fall == pytest.approx(50e-12, abs=1e-15)


def test_crossing_is_interpolated_between_points():
    time = [0.0, 1e-9, 2e-9]
    found = ch.crossings(time, [0.0, 0.6, 1.8], 0.9)
    assert len(found) == 1
    moment, sense = found[0]
    assert sense == 1
    assert moment == pytest.approx(1.25e-9, rel=1e-12)
    assert ch.crossings(time, [1.8, 1.2, 0.0], 0.9) == [(pytest.approx(1.25e-9, rel=1e-12), -1)]


def test_delay_raises_when_the_output_never_moves():
    time, vin, _ = waveforms("rise first")
    with pytest.raises(ch.CharacteriseError):
        ch.edge_delays(time, vin, [1.8] * len(time), 0.9)


def test_delay_raises_when_the_input_moves_once():
    time, _, vout = waveforms("rise first")
    vin = [ramp(t, 0.98e-9, 1.02e-9, 0, 1.8) for t in time]
    with pytest.raises(ch.CharacteriseError):
        ch.edge_delays(time, vin, vout, 0.9)


def test_delay_raises_for_a_buffer():
    time, vin, vout = waveforms("rise first")
    with pytest.raises(ch.CharacteriseError):
        ch.edge_delays(time, vin, [1.8 - v for v in vout], 0.9)


# read sizing

def test_value_at_interpolates_and_refuses_to_extrapolate():
    gates = [0.6, 0.7, 0.8]
    currents = [10.0, 14.0, 20.0]
    assert ch.value_at(gates, currents, 0.72) == pytest.approx(15.2)
    assert ch.value_at(gates, currents, 0.6) == pytest.approx(10.0)
    assert ch.value_at(gates, currents, 0.8) == pytest.approx(20.0)
    with pytest.raises(ch.CharacteriseError):
        ch.value_at(gates, currents, 0.85)
    with pytest.raises(ch.CharacteriseError):
        ch.value_at([], [], 0.7)


def test_smallest_meeting_in_both_orders():
    sizes = [(2, 0.5), (3, 0.5), (4, 0.5)]
    currents = [12.0, 20.0, 28.0]
    assert ch.smallest_meeting(sizes, currents, 15) == (3, 0.5, 20.0)
    assert ch.smallest_meeting(sizes[::-1], currents[::-1], 15) == (3, 0.5, 20.0)


def test_smallest_meeting_breaks_an_area_tie_by_current():
    sizes = [(2, 0.75), (3, 0.5)]
    assert ch.smallest_meeting(sizes, [16.0, 20.0], 15) == (3, 0.5, 20.0)
    assert ch.smallest_meeting(sizes[::-1], [20.0, 16.0], 15) == (3, 0.5, 20.0)
    assert ch.smallest_meeting(sizes, [21.0, 20.0], 15) == (2, 0.75, 21.0)


def test_smallest_meeting_none():
    assert ch.smallest_meeting([(2, 0.5), (3, 1)], [10.0, 14.9], 15) is None


# ngspice output

def test_wrdata_is_read_by_name(case_file):
    path = case_file("good.txt", " v-sweep  id0  gm0\n 0.0 1e-9 2e-8\n 0.1 2e-9 3e-8\n")
    table = ch.parse_wrdata(path, ["id0", "gm0"])
    assert table["scale"] == [0.0, 0.1]
    assert table["id0"] == [1e-9, 2e-9]
    assert table["gm0"] == [2e-8, 3e-8]


def test_wrdata_missing_file_raises():
    with pytest.raises(ch.CharacteriseError, match="not written"):
        ch.parse_wrdata(CASES / "characterise_absent.txt", ["id0"])


@pytest.mark.parametrize("name, text", [
    ("empty.txt", ""),
    ("swapped.txt", " v-sweep  gm0  id0\n 0.0 1e-9 2e-8\n 0.1 2e-9 3e-8\n"),
    ("garbled.txt", " v-sweep  id0  gm0\n 0.0 1e-9 2e-8\n 0.1 2e-9 3.0e-8x\n"),
    ("short.txt", " v-sweep  id0  gm0\n 0.0 1e-9 2e-8\n 0.1 2e-9\n"),
    ("nan.txt", " v-sweep  id0  gm0\n 0.0 1e-9 2e-8\n 0.1 nan 3e-8\n"),
    ("one_row.txt", " v-sweep  id0  gm0\n 0.0 1e-9 2e-8\n"),
])
def test_wrdata_garbled_raises(case_file, name, text):
    with pytest.raises(ch.CharacteriseError):
        ch.parse_wrdata(case_file(name, text), ["id0", "gm0"])


def test_results_are_read_from_the_log():
    text = "Doing analysis\nresult leak0 = 4.5E-12\nresult done = 1\n"
    assert ch.parse_results(text, ["leak0", "done"]) == {"leak0": 4.5e-12, "done": 1.0}


@pytest.mark.parametrize("text", [
    "result leak0 = 4.5E-12\n",
    "result leak0 = 4.5E-12\nresult leak0 = 4.6E-12\nresult done = 1\n",
    "result leak0 = garbage\nresult done = 1\n",
])
def test_results_missing_twice_or_garbled_raise(text):
    with pytest.raises(ch.CharacteriseError):
        ch.parse_results(text, ["leak0", "done"])


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a b sky130_fd_pr__nfet_01v8",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Could not find a valid modelname",
    "simulation(s) aborted",
])
def test_log_errors_raise(line):
    with pytest.raises(ch.CharacteriseError):
        ch.check_log(f"Circuit: x\n{line}\nresult done = 1\n", 0)


def test_log_exit_code_raises():
    with pytest.raises(ch.CharacteriseError, match="exit code"):
        ch.check_log("result done = 1\n", 1)
    ch.check_log("Note: Simulation executed from .control section\n", 0)


# decks

def test_deck_follows_the_netlist_rules():
    deck = ch.build_deck("ss_cold")
    assert "set num_threads=1" in deck
    assert f".lib {ch.LIBRARY} ss\n" in deck
    assert ".temp -40" in deck
    instances = [line for line in deck.splitlines() if line.startswith("x")]
    assert instances
    for line in instances:
        for key in ("ad=", "as=", "pd=", "ps="):
            assert key in line, line
        assert not re.search(r"\sm=", line), line


def test_deck_uses_the_corners_section_and_supply():
    for corner, (section, vdd, temp) in ch.CORNERS.items():
        deck = ch.build_deck(corner)
        assert re.search(rf"^\.lib \S+ {section}$", deck, re.M)
        assert f"vdd vdd 0 {vdd}\n" in deck
        assert f".temp {temp}\n" in deck


def test_table_header_line(tmp_path):
    path = tmp_path / "table.csv"
    ch.write_csv(path, "units", ["a", "b"], [(1.0, "x")])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#") and "generated by design/characterise.py" in lines[0]
    assert "do not edit by hand" in lines[0]
    assert lines[2:] == ["a,b", "1,x"]


def test_a_tiny_deck_runs_and_a_broken_one_fails():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    deck = "\n".join([
        "rc probe", "v1 a 0 1", "r1 a b 1k", "r2 b 0 3k", ".control", "set num_threads=1",
        "set wr_singlescale", "set wr_vecnames", "dc v1 0 2 1", "let vb = v(b)", "wrdata out.txt vb",
        "op", "let half = v(b) * 2", 'echo "result half = $&half"', ".endc", ".end", ""])
    tables, values = ch.run_ngspice(deck, {"out.txt": ["vb"]}, ["half"])
    assert tables["out.txt"]["scale"] == [0.0, 1.0, 2.0]
    assert tables["out.txt"]["vb"] == pytest.approx([0.0, 0.75, 1.5])
    assert values["half"] == pytest.approx(1.5)
    broken = deck.replace("r2 b 0 3k", "x2 b 0 no_such_subckt")
    with pytest.raises(ch.CharacteriseError):
        ch.run_ngspice(broken, {"out.txt": ["vb"]}, ["half"])


def test_a_missing_ngspice_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ch.CharacteriseError, match="not on the PATH"):
        ch.run_ngspice("empty\n.end\n", {}, [])
