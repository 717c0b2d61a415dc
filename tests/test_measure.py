import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

# same pattern the sign-off tool reads a figure with
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

PULSE_DECK = """\
measure library fixture: rc low-pass driven by a pulse
.subckt rc a b
r1 a mid 500
r2 mid b 500
.ends
v1 in 0 pulse(0 1.8 1n 100p 100p 2n 5n)
x1 in out rc
c1 out 0 1p
.control
tran 10p 10n
set wr_singlescale
set wr_vecnames
wrdata measure_pulse.txt v(in) v(out) v(x1.mid) i(v1)
.endc
.end
"""


def write_case(name, text):
    path = CASES / f"measure_{name}.txt"
    CASES.mkdir(exist_ok=True)
    path.write_text(text)
    return path


def write_waves(name, names, rows):
    # the layout wrdata writes: padded columns, leading and trailing blanks
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value:.8e} " for value in row) for row in rows]
    return write_case(name, "\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def pulse():
    CASES.mkdir(exist_ok=True)
    deck = CASES / "measure_pulse.sp"
    deck.write_text(PULSE_DECK)
    waves = CASES / "measure_pulse.txt"
    waves.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=CASES, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return measure.read_waves(waves)


def rc_output(t):
    # exact response of the 1 ns rc to the pulse, as a sum of shifted ramps
    tau, ramp, swing = 1e-9, 100e-12, 1.8

    def ramp_response(start):
        x = np.maximum(t - start, 0.0)
        return swing / ramp * (x - tau * (1 - np.exp(-x / tau)))

    return ramp_response(1e-9) - ramp_response(1.1e-9) - ramp_response(3.1e-9) + ramp_response(3.2e-9)


def solve(function, low, high):
    for _ in range(200):
        middle = 0.5 * (low + high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# real ngspice output

def test_pulse_file_layout(pulse):
    assert pulse.names == ["time", "v(in)", "v(out)", "v(x1.mid)", "i(v1)"]
    assert pulse.time[0] == 0 and pulse.time[-1] == pytest.approx(10e-9)
    steps = np.diff(pulse.time)
    assert steps.max() > 5 * steps.min()


def test_pulse_input_edges(pulse):
    assert measure.crossing(pulse, "v(in)", 0.9, "rise", 0) == pytest.approx(1.05e-9, abs=1e-12)
    assert measure.crossing(pulse, "v(in)", 0.9, "fall", 0) == pytest.approx(3.15e-9, abs=1e-12)
    assert measure.crossing(pulse, "v(in)", 0.9, "rise", 2e-9) == pytest.approx(6.05e-9, abs=1e-12)


def test_pulse_output_crossings(pulse):
    rise = solve(lambda t: rc_output(t) - 0.9, 1.1e-9, 3.1e-9)
    fall = solve(lambda t: rc_output(t) - 0.9, 3.2e-9, 6e-9)
    assert measure.crossing(pulse, "v(out)", 0.9, "rise", 0) == pytest.approx(rise, abs=1e-12)
    assert measure.crossing(pulse, "v(out)", 0.9, "fall", 0) == pytest.approx(fall, abs=1e-12)
    assert measure.value_at(pulse, "v(out)", 2e-9) == pytest.approx(rc_output(2e-9), abs=1e-3)


def test_pulse_average_current(pulse):
    # all of the source current charges the 1 pF load
    start, stop = 1.1e-9, 3.1e-9
    charge = 1e-12 * (measure.value_at(pulse, "v(out)", stop) - measure.value_at(pulse, "v(out)", start))
    expected = -charge / (stop - start)
    assert measure.average(pulse, "i(v1)", start, stop) == pytest.approx(expected, rel=1e-3)
    window = (pulse.time >= start) & (pulse.time <= stop)
    assert pulse["i(v1)"][window].mean() != pytest.approx(expected, rel=1e-3)


# synthetic uneven grid

EDGE_TIMES = [0, 1e-9, 1.3e-9, 1.31e-9, 1.7e-9, 4e-9, 4.05e-9, 4.6e-9, 8e-9]
EDGE_VOLTS = [0, 0, 0.2, 0.3, 1.5, 1.8, 1.8, 0, 0]


@pytest.fixture
def edges():
    rows = [(t, v, 1.8 - v) for t, v in zip(EDGE_TIMES, EDGE_VOLTS)]
    return measure.read_waves(write_waves("edges", ["time", "v(xcore.xcol3.rbl)", "v(clk)"], rows))


def test_crossing_on_uneven_grid(edges):
    name = "v(xcore.xcol3.rbl)"
    assert measure.crossing(edges, name, 0.9, "rise", 0) == pytest.approx(1.505e-9, abs=1e-12)
    assert measure.crossing(edges, name, 0.9, "fall", 0) == pytest.approx(4.325e-9, abs=1e-12)
    assert measure.crossing(edges, "v(clk)", 0.9, "fall", 0) == pytest.approx(1.505e-9, abs=1e-12)
    assert measure.crossing(edges, "v(clk)", 0.9, "rise", 0) == pytest.approx(4.325e-9, abs=1e-12)
    assert measure.crossing(edges, name, 0.25, "rise", 0) == pytest.approx(1.305e-9, abs=1e-12)


def test_crossing_window(edges):
    name = "v(xcore.xcol3.rbl)"
    assert measure.crossing(edges, name, 0.9, "rise", 1.6e-9) is None
    assert measure.crossing(edges, name, 0.9, "rise", 0, before=1.5e-9) is None
    assert measure.crossing(edges, name, 0.9, "rise", 0, before=1.51e-9) == pytest.approx(1.505e-9, abs=1e-12)
    assert measure.crossing(edges, name, 0.9, "fall", 1.505e-9, before=8e-9) == pytest.approx(4.325e-9, abs=1e-12)
    assert measure.crossing(edges, name, 2.0, "rise", 0) is None


def test_crossing_sample_on_level(edges):
    assert measure.crossing(edges, "v(xcore.xcol3.rbl)", 0.3, "rise", 0) == pytest.approx(1.31e-9, abs=1e-15)
    assert measure.crossing(edges, "v(xcore.xcol3.rbl)", 1.8, "rise", 0) == pytest.approx(4e-9, abs=1e-15)


@pytest.mark.parametrize("arguments", [
    ("sideways", 0, None), ("rise", -1e-9, None), ("rise", 0, 9e-9), ("rise", 3e-9, 2e-9), ("rise", 3e-9, 3e-9),
])
def test_crossing_refuses(edges, arguments):
    direction, after, before = arguments
    with pytest.raises(ValueError):
        measure.crossing(edges, "v(clk)", 0.9, direction, after, before)
    with pytest.raises(ValueError):
        measure.crossing(edges, "v(clk)", math.nan, "rise", 0)


def test_value_at(edges):
    assert measure.value_at(edges, "v(xcore.xcol3.rbl)", 1.505e-9) == pytest.approx(0.9, abs=1e-9)
    assert measure.value_at(edges, "v(clk)", 8e-9) == pytest.approx(1.8)
    for t in (-1e-12, 8.001e-9, math.nan):
        with pytest.raises(ValueError):
            measure.value_at(edges, "v(clk)", t)


def test_average_on_uneven_grid():
    # one 1 mA pulse, ramped over 0.1 ns each way, among long idle samples
    times = [0, 1e-9, 1.1e-9, 1.2e-9, 1.3e-9, 1.4e-9, 1.5e-9, 10e-9]
    amps = [0, 0, 1e-3, 1e-3, 1e-3, 1e-3, 0, 0]
    waves = measure.read_waves(write_waves("average", ["time", "i(vsup)"], zip(times, amps)))
    assert measure.average(waves, "i(vsup)", 0, 10e-9) == pytest.approx(4e-13 / 10e-9, rel=1e-3)
    assert measure.average(waves, "i(vsup)", 1.05e-9, 1.2e-9) == pytest.approx((0.375e-13 + 1e-13) / 0.15e-9, rel=1e-3)
    assert measure.average(waves, "i(vsup)", 1.15e-9, 1.25e-9) == pytest.approx(1e-3, rel=1e-3)
    assert np.mean(amps) != pytest.approx(4e-13 / 10e-9, rel=1e-3)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (0, 11e-9), (3e-9, 3e-9), (5e-9, 2e-9)])
def test_average_refuses(edges, window):
    with pytest.raises(ValueError):
        measure.average(edges, "v(clk)", *window)


# bus words

def bus(name, volts):
    names = ["time"] + [f"v(q{bit})" for bit in range(len(volts))]
    return measure.read_waves(write_waves(name, names, [[0, *volts], [1e-9, *volts]])), names[1:]


def test_word_bit_order():
    low, names = bus("bus_low", [1.8] + [0] * 15)
    high, _ = bus("bus_high", [0] * 15 + [1.8])
    assert measure.word_at(low, names, 0.5e-9, 1.8) == 0x0001
    assert measure.word_at(high, names, 0.5e-9, 1.8) == 0x8000
    assert measure.unresolved_bits(low, names, 0.5e-9, 1.8) == []


def test_unresolved_bits():
    volts = [1.62, 0.05, 0.9, 0.6, 1.2, 0.4] + [0] * 10
    waves, names = bus("bus_half", volts)
    assert measure.word_at(waves, names, 0.5e-9, 1.8) == 0b10001
    assert measure.unresolved_bits(waves, names, 0.5e-9, 1.8) == [2, 3, 4]


def test_word_refuses():
    waves, names = bus("bus_refuse", [0] * 16)
    for arguments in [([], 0, 1.8), (names, 2e-9, 1.8), (names, 0, 0), (names + ["v(q16)"], 0, 1.8)]:
        with pytest.raises((ValueError, KeyError)):
            measure.word_at(waves, *arguments)
        with pytest.raises((ValueError, KeyError)):
            measure.unresolved_bits(waves, *arguments)


def test_count_correct():
    assert measure.count_correct(0xA5C3, 0xA5C3) == 16
    assert measure.count_correct(0x0001, 0x8000) == 14
    assert measure.count_correct(0xFFFF, 0x0000) == 0
    assert measure.count_correct(0x0F, 0x0E, width=4) == 3
    for expected, got, width in [(0x10000, 0, 16), (0, -1, 16), (0, 1.0, 16), (None, 0, 16), (0, 0x10, 4)]:
        with pytest.raises(ValueError):
            measure.count_correct(expected, got, width)


# worst and emit

def test_worst_either_order():
    pairs = [(0.120, "ss_cold col 3"), (0.085, "ff_hot col 9")]
    assert measure.worst(pairs) == (0.085, "ff_hot col 9")
    assert measure.worst(pairs[::-1]) == (0.085, "ff_hot col 9")
    assert measure.worst([(-5, "a"), (2, "b")]) == (-5, "a")
    assert measure.worst([(2, "b"), (-5, "a")]) == (-5, "a")


def test_worst_refuses():
    for values in [[], [(1.0, "a"), (math.nan, "b")], [(None, "a")]]:
        with pytest.raises(ValueError):
            measure.worst(values)


def test_emit(capsys):
    measure.emit("access_ns", 1.234567e-9)
    measure.emit("bits_correct", 512)
    measure.emit("rbl_margin_mv", np.float64(-85.5))
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["access_ns = 1.234567e-09", "bits_correct = 512", "rbl_margin_mv = -85.5"]
    for line in lines:
        assert re.fullmatch(rf"[A-Za-z_]\w* = {NUMBER}", line)


@pytest.mark.parametrize("name, value", [
    ("idd_ua", math.nan), ("idd_ua", math.inf), ("idd_ua", -math.inf), ("idd_ua", None), ("idd_ua", "1.0"),
    ("idd_ua", True), ("idd ua", 1.0), ("", 1.0), ("2x", 1.0),
])
def test_emit_refuses(capsys, name, value):
    with pytest.raises(ValueError):
        measure.emit(name, value)
    assert capsys.readouterr().out == ""


# garbled files

HEADER = " time            v(q0)          \n"


@pytest.mark.parametrize("name, text", [
    ("empty", ""),
    ("blank", "\n  \n"),
    ("header_only", HEADER),
    ("short_row", HEADER + " 0.0e+00 1.0e+00\n 1.0e-09\n"),
    ("long_row", HEADER + " 0.0e+00 1.0e+00\n 1.0e-09 1.0e+00 2.0e+00\n"),
    ("narrow_rows", HEADER + " 0.0e+00\n 1.0e-09\n"),
    ("wide_rows", HEADER + " 0.0e+00 1.0e+00 2.0e+00\n 1.0e-09 1.0e+00 2.0e+00\n"),
    ("bad_number", HEADER + " 0.0e+00 1.0e+00\n 1.0e-09 1.0e+0x\n"),
    ("nan_value", HEADER + " 0.0e+00 1.0e+00\n 1.0e-09 nan\n"),
    ("repeated_time", HEADER + " 0.0e+00 1.0e+00\n 1.0e-09 1.0e+00\n 1.0e-09 1.0e+00\n"),
    ("backward_time", HEADER + " 0.0e+00 1.0e+00\n 2.0e-09 1.0e+00\n 1.0e-09 1.0e+00\n"),
    ("no_header", " 0.0e+00 1.0e+00\n 1.0e-09 1.0e+00\n"),
    ("no_singlescale", " time v(q0) time v(q1)\n 0.0 1.0 0.0 1.0\n 1.0e-09 1.0 1.0e-09 1.0\n"),
])
def test_garbled_file_refused(name, text):
    with pytest.raises(ValueError):
        measure.read_waves(write_case(name, text))


def test_missing_file_refused():
    with pytest.raises(FileNotFoundError):
        measure.read_waves(CASES / "measure_never_written.txt")


def test_missing_name_refused(edges):
    with pytest.raises(KeyError):
        edges["v(xcore.xcol3.wbl)"]
    with pytest.raises(KeyError):
        measure.value_at(edges, "v(rbl)", 1e-9)
    with pytest.raises(KeyError):
        measure.crossing(edges, "V(CLK)", 0.9, "rise", 0)
    with pytest.raises(KeyError):
        measure.average(edges, "i(vsup)", 0, 1e-9)
