#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd -P)
work=$(realpath -m "$1")

case "$work/" in
    "$(realpath "$FLOW_HOME")"/*) echo "run.sh: $work is inside FLOW_HOME" >&2; exit 2 ;;
    "$root"/build/*) ;;
    "$root"/*) echo "run.sh: $work is among the project's sources" >&2; exit 2 ;;
esac

# The stock Makefile does not see a changed config.mk, so every run starts afresh
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results flow.log

# make runs in the work folder, so that nothing is written beside the stock scripts
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" FLOW_VARIANT=base WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    exit 1
}
echo "flow wall time: $(( $(date +%s) - start )) s"
