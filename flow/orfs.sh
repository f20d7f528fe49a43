#!/usr/bin/env bash
# Conversion control through the stock ORFS flow: flow/orfs.sh WORK_FOLDER
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd -P)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$(realpath -m "${1:?usage: flow/orfs.sh WORK_FOLDER}")

case $work/ in
  "$root"/build/*) ;;
  "$root"/*) echo "orfs.sh: $work lies among the sources; use build/ or a folder outside" >&2; exit 2 ;;
esac
mkdir -p "$work"

# Every run starts afresh, because the flow's make rules do not follow config.mk.
cd "$work"
rm -rf logs objects reports results flow.log

# The flow's own log goes to a file, because its lines would read as figures.
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" PDK_ROOT="${PDK_ROOT:-/opt/pdk}" finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "orfs.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

cd "$root"
python3 flow/reports.py "$work"
