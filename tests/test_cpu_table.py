import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import cpu_table  # noqa: E402


def make_run(name, records):
    spec = CASES / name / "spec"
    shutil.rmtree(CASES / name, ignore_errors=True)
    for bench, runs in records.items():
        for run, seconds in runs.items():
            folder = spec / bench / run
            folder.mkdir(parents=True)
            if seconds is not None:
                (folder / "cpu_seconds.txt").write_text(f"{seconds}\n")
    return spec


def test_sums_each_bench_in_minutes():
    spec = make_run("cpu_table_known", {
        "workload": {"tt": 720.0},
        "retention": {"ff_hot_sample_1": 30.0, "ff_hot_sample_2": 42.0, "sf_hot_sample_1": 48.0},
    })
    table = cpu_table.bench_minutes(spec)
    assert table["workload"] == (1, pytest.approx(12.0))
    assert table["retention"] == (3, pytest.approx(2.0))


def test_missing_record_fails():
    spec = make_run("cpu_table_missing", {"refresh": {"tt": 20.0, "ss_cold": None}})
    with pytest.raises(FileNotFoundError):
        cpu_table.bench_minutes(spec)


def test_garbled_record_fails():
    spec = make_run("cpu_table_garbled", {"refresh": {"tt": "twenty"}})
    with pytest.raises(ValueError):
        cpu_table.bench_minutes(spec)


def test_empty_run_fails():
    spec = CASES / "cpu_table_empty" / "spec"
    shutil.rmtree(spec.parent, ignore_errors=True)
    spec.mkdir(parents=True)
    with pytest.raises(ValueError):
        cpu_table.bench_minutes(spec)


def test_bench_without_runs_fails():
    spec = make_run("cpu_table_no_runs", {"refresh": {"tt": 20.0}})
    (spec / "retention").mkdir()
    with pytest.raises(ValueError):
        cpu_table.bench_minutes(spec)
