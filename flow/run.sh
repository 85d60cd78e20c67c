#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
: "${FLOW_HOME:?}" "${PDK_ROOT:?}"
case "$work" in
    /*) ;;
    *) work=$(pwd)/$work ;;
esac
case "$work" in
    */../* | */..) echo "run.sh: give the folder without .." >&2; exit 1 ;;
    "$root"/build/?*) ;;
    *) echo "run.sh: $work is not under $root/build" >&2; exit 1 ;;
esac
rm -rf "$work"
mkdir -p "$work"
cd "$work"
touch started
make -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    TOURNEL_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    OPENROAD_EXE="$(command -v openroad)" \
    YOSYS_EXE="$(command -v yosys)" \
    POST_FINAL_REPORT_TCL="$root/flow/report.tcl" \
    finish > flow.log 2>&1 || { tail -30 flow.log >&2; exit 1; }
# the stock flow must write nothing into its own tree
touched=$(find "$FLOW_HOME" -newer started | head -5)
if [ -n "$touched" ]; then
    echo "run.sh: the flow wrote into FLOW_HOME: $touched" >&2
    exit 1
fi
