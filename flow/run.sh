#!/usr/bin/env bash
# berylpll_ctrl through the kit's stock OpenROAD flow, then its figures
set -euo pipefail
cd "$(dirname "$0")/.."

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export NUM_CORES="${NUM_CORES:-$(nproc)}"
# yosys's abc hangs with any other TMPDIR
export TMPDIR=/tmp

work="${SIGNOFF_DIR:-$PWD/build}/flow"
rm -rf "$work"
mkdir -p "$work"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work")

# the flow
start=$SECONDS
if ! "${flow[@]}" > "$work/flow.log" 2>&1; then
    tail -20 "$work/flow.log" >&2
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "# flow: $((SECONDS - start)) s on $NUM_CORES cores"

# slack and power at each corner, on the final layout with its extracted parasitics
cat > "$work/figures.tcl" <<'TCL'
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
foreach corner $::env(CORNERS) {
  array set keys [list -corner $corner]
  set power [lindex [sta::design_power [sta::parse_scene keys]] 3]
  puts "corner $corner [worst_slack -corner $corner -max] [worst_slack -corner $corner -min] $power"
}
TCL
if ! "${flow[@]}" run RUN_SCRIPT="$work/figures.tcl" > "$work/figures.log" 2>&1; then
    tail -20 "$work/figures.log" >&2
    exit 1
fi

# power in lock at typical, where fb runs at the reference's 50 MHz, with OpenSTA's default activity
results="$work/results/sky130hd/berylpll_ctrl/base"
cat > "$work/power.tcl" <<TCL
read_liberty ${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $results/6_final.v
link_design berylpll_ctrl
read_spef $results/6_final.spef
create_clock -name clk_ref -period 20 [get_ports clk_ref]
create_clock -name clk_fb -period 20 [get_ports clk_fb]
set_propagated_clock [all_clocks]
puts "typical [lindex [sta::design_power [sta::cmd_scene]] 3]"
TCL
if ! sta -no_splash -exit "$work/power.tcl" > "$work/power.log" 2>&1; then
    tail -20 "$work/power.log" >&2
    exit 1
fi

python3 - "$work" <<'PY'
import json
import math
import pathlib
import sys

work = pathlib.Path(sys.argv[1])
logs = work / "logs/sky130hd/berylpll_ctrl/base"

violations = json.loads((logs / "5_2_route.json").read_text())["detailedroute__route__drc_errors"]
if not isinstance(violations, int):
    sys.exit(f"route violations read as {violations!r}")

corners = {}
for line in (work / "figures.log").read_text().splitlines():
    words = line.split()
    if len(words) == 5 and words[0] == "corner":
        corners[words[1]] = [float(word) for word in words[2:]]
if sorted(corners) != ["fast", "slow"]:
    sys.exit(f"slack found for corners {sorted(corners)}, not slow and fast")
for name, (setup, hold, power) in corners.items():
    # OpenSTA gives a huge slack where no path is constrained
    if not all(math.isfinite(value) and abs(value) < 1e3 for value in (setup, hold)) or not power > 0:
        sys.exit(f"corner {name}: setup {setup}, hold {hold}, power {power} cannot be read as figures")
    print(f"# {name}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns, power at the SDC periods {power * 1e3:.3f} mW")

metrics = json.loads((logs / "6_report.json").read_text())
print(f"# core {metrics['finish__design__core__area']:.0f} um2, {metrics['finish__design__instance__count__stdcell']} cells "
      f"with {metrics['finish__design__instance__count__class:tap_cell']} taps, "
      f"{metrics['finish__design__instance__area__stdcell'] / metrics['finish__design__core__area'] * 100:.1f} % used")
print(f"route_violations = {violations}")
print(f"setup_slack_ns = {min(setup for setup, _, _ in corners.values()):.4f}")
print(f"hold_slack_ns = {min(hold for _, hold, _ in corners.values()):.4f}")
typical = [line.split() for line in (work / "power.log").read_text().splitlines() if line.startswith("typical ")]
if len(typical) != 1 or not float(typical[0][1]) > 0:
    sys.exit(f"no typical power in {work / 'power.log'}")
print(f"logic_power_mw = {float(typical[0][1]) * 1e3:.4f}")
PY
