import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "sa_offset.sp"


def deck_param(name):
    return float(re.search(rf"^\.param {name}=(\S+)$", DECK.read_text(), re.M).group(1))


# one step of the deck's ramp; a sharp threshold is found to within half of it
STEP_MV = 1000 * 2 * deck_param("span") / deck_param("steps")

# a comparator of known offset stands in for the latch, so that only the
# deck's own sampling and arithmetic are judged. like the latch, it decides on
# the rising edge of sae: a master stage follows the comparison while sae is
# low and holds it while sae is high, and the output stage takes it while sae
# is high and holds it while sae is low, on a hundredth of the master's
# capacitance so that it takes the whole level. hysteresis moves its threshold by
# half the amount either way, depending on the decision held at the output.
STAND_IN = """
.subckt sense_amp sae qen inp inn dsa q wbl vdd vss
bthreshold thr vss v = {offset} + {hysteresis}*(u(v(hold) - v(vdd)/2) - 0.5)
bcompare cmp vss v = v(vdd)*u({polarity}*(v(thr) - (v(inp) - v(inn))))
smaster cmp master vdd sae sample_switch
cmaster master vss 100f
sslave master hold sae vss sample_switch
chold hold vss 1f
bdsa dsa vss v = v(hold)*{stuck}
bq q vss v = v(hold)*{stuck}
.model sample_switch sw vt={vdd/2} vh=0 ron=1k roff=1e12
.ends
"""


def run_deck(name, offset=0.0, hysteresis=0.0, polarity=1, stuck=1, cut_inp=False):
    """Run the bench with the stand-in and return its exit code and log."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the PATH")
    folder = CASES / f"sa_offset_{name}"
    folder.mkdir(parents=True, exist_ok=True)

    lines = DECK.read_text().splitlines()
    # the kit's load inverters need the models, and the stand-in needs no load
    lines = [line for line in lines if not re.match(r"x[dq]l\d |xpre |xcref ", line)]
    # the stand-in tracks inp through the whole high phase of sae, so it gets a stiff inp
    # source; the deck's 10k would move inp during that phase and blur the known answers
    source = "rinp inp_src inp 1g" if cut_inp else "rinp inp_src inp 1k"
    assert any(line == "rinp inp_src inp 10k" for line in lines)
    lines = [source if line == "rinp inp_src inp 10k" else line for line in lines]
    title, body = lines[0], lines[1:]
    params = (
        f".param vdd=1.8 vref=1.5 offset={offset * 1e-3} hysteresis={hysteresis * 1e-3}"
        f" polarity={polarity} stuck={stuck}"
    )
    deck = "\n".join([title, params, STAND_IN] + body) + "\n"
    (folder / "run.sp").write_text(deck)

    env = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, env=env,
        capture_output=True, text=True, timeout=120,
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return result.returncode, log


def figure(log):
    found = re.findall(r"^offset_mv = (\S+)$", log, re.M)
    assert len(found) == 1, log[-2000:]
    return float(found[0])


def test_positive_offset():
    code, log = run_deck("positive", offset=7.3)
    assert code == 0, log[-2000:]
    assert figure(log) == pytest.approx(7.3, abs=STEP_MV / 2 + 0.1)


def test_negative_offset():
    code, log = run_deck("negative", offset=-12.6)
    assert code == 0, log[-2000:]
    assert figure(log) == pytest.approx(-12.6, abs=STEP_MV / 2 + 0.1)


# a latch that favours its previous decision splits the two ramps, and one
# that favours the other decision toggles inside a band that both ramps centre
@pytest.mark.parametrize("hysteresis, apart", [(4.0, 4.0), (-4.0, 0.0)])
def test_directions_are_averaged(hysteresis, apart):
    code, log = run_deck(f"hysteresis_{hysteresis:+.0f}", offset=5.0, hysteresis=hysteresis)
    assert code == 0, log[-2000:]
    assert figure(log) == pytest.approx(5.0, abs=STEP_MV / 2 + 0.1)
    measured = float(re.search(r"rising, (\S+) mV apart", log).group(1))
    assert measured == pytest.approx(apart, abs=STEP_MV)


def test_swapped_inputs_fail():
    code, log = run_deck("swapped", offset=3.0, polarity=-1)
    assert code != 0
    assert "offset_mv =" not in log


def test_offset_outside_ramp_fails():
    code, log = run_deck("outside", offset=130.0)
    assert code != 0
    assert "offset_mv =" not in log


def test_stuck_output_fails():
    code, log = run_deck("stuck", offset=2.0, stuck=0)
    assert code != 0
    assert "offset_mv =" not in log


def test_open_input_fails():
    code, log = run_deck("open_input", offset=2.0, cut_inp=True)
    assert code != 0
    assert "offset_mv =" not in log
