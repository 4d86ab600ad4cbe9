#!/bin/sh
# ------------------------------------------------------------------------------
# flow.sh             One top through the stock flow, then STA per corner
# ------------------------------------------------------------------------------
# flow.sh TOP WORK [THREADS]
set -eu

top=$1
work=$(mkdir -p "$2" && cd "$2" && pwd)
threads=${3:-2}
root=$(cd "$(dirname "$0")/.." && pwd)

if [ -z "${FLOW_HOME:-}" ]; then
  echo "flow.sh: FLOW_HOME is not set (the stock flow's flow/ folder)" >&2
  exit 2
fi

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/$top.mk" ALDEP_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="$threads" "$@"
}

# layout
orfs finish > "$work/flow.log" 2>&1 || {
  echo "flow.sh: the stock flow of $top failed; see $work/flow.log" >&2
  exit 1
}

# sign-off timing, one corner a run
for corner in slow fast; do
  libs=$(orfs -s "print-$(echo $corner | tr a-z A-Z)_LIB_FILES" | sed -n 's/^[A-Z_]*: //p')
  if [ -z "$libs" ]; then
    echo "flow.sh: no Liberty files for the $corner corner" >&2
    exit 1
  fi
  ALDEP_LIBS="$libs" ALDEP_SDC="$root/flow/$top.sdc" ALDEP_RESULTS="$work/results/asap7/$top/base" ALDEP_CORNER=$corner \
    openroad -no_init -no_splash -exit -threads "$threads" "$root/flow/sta.tcl" \
    > "$work/sta_$corner.log" 2>&1 || {
    echo "flow.sh: STA of $top at $corner failed; see $work/sta_$corner.log" >&2
    exit 1
  }
done
