#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
start=$(date +%s.%N)

# tools and kit
for tool in yosys openroad make python3; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "flow/run.sh: $tool is not on the PATH; the sequencer's flow needs the kit's yosys and openroad" >&2
        exit 1
    fi
done
: "${FLOW_HOME:=/opt/orfs/flow}" "${PDK_ROOT:=/opt/pdk}"
for var in FLOW_HOME PDK_ROOT; do
    if [ -z "${!var:-}" ] || [ ! -d "${!var}" ]; then
        echo "flow/run.sh: $var must name the kit's folder (ORFS flow and PDK)" >&2
        exit 1
    fi
done
export FLOW_HOME PDK_ROOT

work=build/flow
rm -rf "$work"
mkdir -p "$work"

# two threads, the machine is shared
orfs=(make -f "$FLOW_HOME/Makefile" --no-print-directory
      DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=2)

step() {
    local log=$1
    shift
    if ! "$@" > "$log" 2>&1; then
        tail -n 30 "$log" >&2
        echo "flow/run.sh: failed, see $log" >&2
        exit 1
    fi
}

step "$work/flow.log" "${orfs[@]}" finish

results="$work/results/sky130hd/refresh_sequencer/base"
cp "$results/6_final.v" "$work/refresh_sequencer.v"
cp "$results/6_final.spef" "$work/refresh_sequencer.spef"

# the stock reports give one slack for both corners, so each corner is timed again here
# from the final database and SPEF with the committed constraints
step "$work/corners.log" "${orfs[@]}" CORNER_REPORT="$work/corners.rpt" CELL_REPORT="$work/cells.rpt" \
    run RUN_SCRIPT=flow/corner_report.tcl

times > "$work/times.txt"
python3 - "$work" "$start" <<'PY'
import re, sys, time
work, start = sys.argv[1], float(sys.argv[2])
lines = open(f"{work}/times.txt").read().split("\n")
seconds = [int(m) * 60 + float(s) for m, s in re.findall(r"(\d+)m([\d.]+)s", lines[0] + " " + lines[1])]
cpu = sum(seconds)
with open(f"{work}/time.txt", "w") as out:
    out.write(f"cpu_s = {cpu:.1f}\nwall_s = {time.time() - start:.1f}\n")
PY
cat "$work/corners.rpt" "$work/time.txt"
head -n 4 "$work/cells.rpt"
echo "netlist $work/refresh_sequencer.v, parasitics $work/refresh_sequencer.spef"
