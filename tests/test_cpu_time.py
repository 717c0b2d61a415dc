import os
import pathlib
import subprocess
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import cpu_time  # noqa: E402

DECK = """cpu time of a busy deck
r1 a 0 1k
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
.control
set num_threads=1
tran 0.01n {stop}
shell {python} {script}
.endc
.end
"""


def test_outside_ngspice_raises():
    with pytest.raises(RuntimeError):
        cpu_time.ngspice_seconds(os.getpid())


def test_garbled_stat_raises(monkeypatch):
    import builtins

    real_open = builtins.open

    def garbled(path, *args, **kwargs):
        if str(path).startswith("/proc/"):
            from io import StringIO
            return StringIO("123 no brackets here")
        return real_open(path, *args, **kwargs)

    monkeypatch.setattr(builtins, "open", garbled)
    with pytest.raises(ValueError):
        cpu_time.ngspice_seconds(os.getpid())


def test_busy_deck_reports_its_own_seconds():
    folder = CASES / "cpu_time_busy"
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "cpu_seconds.txt"
    if out.exists():
        out.unlink()
    deck = folder / "busy.sp"
    deck.write_text(DECK.format(stop="10u", python=sys.executable, script=ROOT / "benches" / "cpu_time.py"))
    start = time.monotonic()
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True)
    wall = time.monotonic() - start
    seconds = float(out.read_text())

    # one thread: the cpu time is close to the wall time, never twice it or half of it
    assert 0.55 * wall <= seconds <= 1.05 * wall
