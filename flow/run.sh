#!/bin/bash
# ------------------------------------------------------------------
# run.sh   sequencer through the stock ORFS flow, sky130hd
# ------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base

# synthesis to the routed, extracted database, then KLayout DRC
"${orfs[@]}" finish > "$work/orfs.log" 2>&1 || { tail -40 "$work/orfs.log"; exit 1; }
"${orfs[@]}" drc > "$work/drc.log" 2>&1 || { tail -40 "$work/drc.log"; exit 1; }

# timing and antennas on the final database
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cat > "$work/signoff_sta.tcl" <<TCL
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_n40C_1v40.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_100C_1v95.lib
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# every endpoint constrained, every register clocked
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks
puts "check_setup end"

# 5 % derate: late paths slower, early paths faster
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner {slow fast} {
    foreach check {max min} {
        puts "corner \$corner \$check slack_ns [sta::worst_slack -\$check -corner \$corner]"
    }
}
report_checks -path_delay min_max -corner slow
report_checks -path_delay min_max -corner fast
puts "antenna nets [check_antennas]"
TCL
openroad -no_init -no_splash -threads 2 -exit "$work/signoff_sta.tcl" > "$work/signoff_sta.log" 2>&1 \
    || { tail -40 "$work/signoff_sta.log"; exit 1; }

# figures
cd "$root"
python3 -m measure.flow "$work/signoff_sta.log" "$reports/5_route_drc.rpt" "$reports/6_drc_count.rpt"
