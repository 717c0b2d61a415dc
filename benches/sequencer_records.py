#!/usr/bin/env python3
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import characterisation  # noqa: E402
import run_model  # noqa: E402
import sequencer_bench  # noqa: E402
import sequencer_sim  # noqa: E402

HELD_OFF_PATCH = ROOT / "records" / "refresh_held_off.patch"
RETENTIONS = 3
SEED = 20261226

# one read every 16 cycles takes the rows in turn, so each is read about once in its 4.8 us refresh period
READ_EVERY = 16


def held_off_rtl(folder):
    """A copy of the sequencer with the held-off patch applied."""
    copy = folder / "rtl" / sequencer_sim.RTL.name
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(sequencer_sim.RTL, copy)
    with open(HELD_OFF_PATCH) as patch:
        result = subprocess.run(["patch", "-p1", "--forward", "-d", str(folder)], stdin=patch,
                                capture_output=True, text=True)
    if result.returncode != 0:
        raise sequencer_sim.SimulationError(f"patch failed on {copy}:\n{result.stdout}{result.stderr}")
    return copy


def main():
    started = time.monotonic()
    corner = characterisation.Corner.from_env()
    os.environ.setdefault("ROOT", str(ROOT))
    params = characterisation.characterise(corner)
    (corner.folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    # the model's own retention, from the retention run of the model bench
    model_folder = corner.folder / "model"
    model_folder.mkdir(parents=True, exist_ok=True)
    program = run_model.compile_model(model_folder, params)
    retention = run_model.retention_run(program, model_folder)
    if "retention_us" not in retention:
        raise SystemExit(f"no bit of the model failed up to {retention['retention_reached_us']:.6g} us, "
                         "so the length of the record is unknown")
    cycles = math.ceil(RETENTIONS * retention["retention_us"] / sequencer_bench.PERIOD_US)
    cpu_s = corner.cpu_seconds + retention["retention_cpu_s"]
    print(f"retention_us = {retention['retention_us']:.6g}")
    print(f"read_cycles = {cycles}")

    reads = {"seed": SEED, "cycles": cycles, "reads_only": 1, "read_every": READ_EVERY}
    variants = {"refreshed": sequencer_sim.RTL, "held_off": held_off_rtl(corner.folder / "held_off")}

    def record(name):
        run_started = time.monotonic()
        values, failures, run_s = sequencer_bench.run(params, corner.folder / name, reads, rtl=variants[name],
                                                      name=name)
        values["icarus_cpu_s"] = run_s
        values["wall_s"] = time.monotonic() - run_started
        return values, failures

    # the two runs are independent and long, so they run side by side
    with ThreadPoolExecutor(max_workers=len(variants)) as pool:
        results = dict(zip(variants, pool.map(record, variants)))
    for name, (values, failures) in results.items():
        sequencer_bench.report(values, failures, prefix=f"{name}_")
        cpu_s += values["icarus_cpu_s"]

    (corner.folder / "cpu_seconds.txt").write_text(f"{cpu_s:.2f}\n")
    print(f"cpu_s = {cpu_s:.6g}")
    print(f"wall_s = {time.monotonic() - started:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
