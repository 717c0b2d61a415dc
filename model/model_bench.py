#!/usr/bin/env python3
import json
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import characterisation  # noqa: E402
import memory_post  # noqa: E402
import measure  # noqa: E402
import run_model  # noqa: E402
import stimulus  # noqa: E402

# the transistor read runs at this corner only
AGREEMENT_CORNER = "tt"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def transistor_deck():
    """The read_access deck on the whole transistor core, with the corner's header and netlist."""
    source = (ROOT / "benches" / "read_access.sp").read_text().splitlines()
    body = []
    for line in source[1:]:
        match = INCLUDE.match(line)
        body.append(f".include {ROOT / match.group(1)}" if match else line)
    return "\n".join([source[0]] + body)


def transistor_access_ns(corner):
    folder = characterisation.spice(corner, "read_access", transistor_deck())
    run = memory_post.Run("read_access", measure.read_waves(folder / "waves.txt"), corner.vdd)
    return run.access_ns()


def main():
    corner = characterisation.Corner.from_env()
    os.environ.setdefault("ROOT", str(ROOT))
    params = characterisation.characterise(corner)
    (corner.folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    result = run_model.run(params, corner.folder / "model", stimulus.read_access_ops(), retention=True)
    figures = {
        "t_sae_ns": params["t_sae_ns"],
        "c_rbl_ff": params["c_rbl_ff"],
        "c_sn_ff": params["c_sn_ff"],
        "v_one": params["v_one"],
        "v_zero": params["v_zero"],
        "access_ns": result["access_ns"],
        "margin_mv": result["margin_mv"],
        "bit_errors": result["bit_errors"],
    }
    if "retention_us" in result:
        figures["retention_us"] = result["retention_us"]
    else:
        # no failure inside the checkpoints, so only a bound is known and the row cannot pass on it
        print(f"no bit failed up to {result['retention_reached_us']:.6g} us, so retention_us is not printed")
        figures["retention_reached_us"] = result["retention_reached_us"]
    figures["retention_run_cpu_s"] = result["retention_cpu_s"]

    if corner.name == AGREEMENT_CORNER:
        transistors = transistor_access_ns(corner)
        figures["transistor_access_ns"] = transistors
        figures["access_error_pct"] = abs(result["access_ns"] - transistors) / transistors * 100

    (corner.folder / "cpu_seconds.txt").write_text(f"{corner.cpu_seconds:.2f}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
