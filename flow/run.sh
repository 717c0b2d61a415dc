#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
start=$(date +%s.%N)

# tools and kit
for tool in yosys openroad klayout make python3; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "flow/run.sh: $tool is not on the PATH; the sequencer's flow needs yosys, openroad and klayout" >&2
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

# the stock reports give one slack for both corners, so each corner is timed again here
# from the final database and SPEF with the committed constraints
step "$work/corners.log" "${orfs[@]}" CORNER_REPORT="$work/corners.rpt" CELL_REPORT="$work/cells.rpt" \
    ANTENNA_REPORT="$work/antenna.rpt" ANTENNA_LOG="$work/antenna.log" run RUN_SCRIPT=flow/corner_report.tcl
times > "$work/times_flow.txt"

# kit's deck on the final GDS: front end, back end and grid, one thread
deck="$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
if [ ! -f "$deck" ]; then
    echo "flow/run.sh: no KLayout DRC deck at $deck" >&2
    exit 1
fi
# the deck takes a relative report path from the GDS's folder and exits 0 where it can't write it,
# so both paths are absolute
step "$work/drc_pins.log" klayout -b -r flow/drc_pins.py -rd source="$results/6_final.gds" -rd target="$work/drc.gds"
step "$work/drc.log" klayout -b -r "$deck" -rd input="$PWD/$work/drc.gds" -rd top_cell=refresh_sequencer \
    -rd report="$PWD/$work/drc.lyrdb" -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1
times > "$work/times.txt"

python3 - "$work" "$start" <<'PY'
import re, sys, time
work, start = sys.argv[1], float(sys.argv[2])

def cpu(name):
    lines = open(f"{work}/{name}").read().split("\n")
    return sum(int(m) * 60 + float(s) for m, s in re.findall(r"(\d+)m([\d.]+)s", lines[0] + " " + lines[1]))

flow, total = cpu("times_flow.txt"), cpu("times.txt")
with open(f"{work}/time.txt", "w") as out:
    out.write(f"cpu_s = {total:.1f}\nflow_cpu_s = {flow:.1f}\ndrc_cpu_s = {total - flow:.1f}\n"
              f"wall_s = {time.time() - start:.1f}\n")
PY
python3 flow/flow_report.py "$work"
cat "$work/time.txt"

# the make targets, only once every report is read, so a failed run leaves none behind
cp "$results/6_final.v" "$work/refresh_sequencer.v"
cp "$results/6_final.spef" "$work/refresh_sequencer.spef"
head -n 4 "$work/cells.rpt"
echo "netlist $work/refresh_sequencer.v, parasitics $work/refresh_sequencer.spef"
